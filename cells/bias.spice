* bias: nanoamp beta-multiplier reference

* core
.subckt bias_core vdd vss ib1 ib2 pg ng

* diode side: two units of W/L 0.5 hold 10 nA in weak inversion, Vsg 0.26 V at tt
XMP1a pg pg vdd vdd sg13_lv_pmos w=4u l=8u
XMP1b pg pg vdd vdd sg13_lv_pmos w=4u l=8u

* degenerated side: 16 units, K = 8, so the resistor drops UT ln 8 (56 mV at tt)
XMP2_1 ng pg r vdd sg13_lv_pmos w=4u l=8u
XMP2_2 ng pg r vdd sg13_lv_pmos w=4u l=8u
XMP2_3 ng pg r vdd sg13_lv_pmos w=4u l=8u
XMP2_4 ng pg r vdd sg13_lv_pmos w=4u l=8u
XMP2_5 ng pg r vdd sg13_lv_pmos w=4u l=8u
XMP2_6 ng pg r vdd sg13_lv_pmos w=4u l=8u
XMP2_7 ng pg r vdd sg13_lv_pmos w=4u l=8u
XMP2_8 ng pg r vdd sg13_lv_pmos w=4u l=8u
XMP2_9 ng pg r vdd sg13_lv_pmos w=4u l=8u
XMP2_10 ng pg r vdd sg13_lv_pmos w=4u l=8u
XMP2_11 ng pg r vdd sg13_lv_pmos w=4u l=8u
XMP2_12 ng pg r vdd sg13_lv_pmos w=4u l=8u
XMP2_13 ng pg r vdd sg13_lv_pmos w=4u l=8u
XMP2_14 ng pg r vdd sg13_lv_pmos w=4u l=8u
XMP2_15 ng pg r vdd sg13_lv_pmos w=4u l=8u
XMP2_16 ng pg r vdd sg13_lv_pmos w=4u l=8u

* degeneration: 14 units of 405 kOhm, 5.67 MOhm at tt, set for ib1 = 10 nA
XR1 vdd r1 vss rhigh w=0.5u l=125u
XR2 r1 r2 vss rhigh w=0.5u l=125u
XR3 r2 r3 vss rhigh w=0.5u l=125u
XR4 r3 r4 vss rhigh w=0.5u l=125u
XR5 r4 r5 vss rhigh w=0.5u l=125u
XR6 r5 r6 vss rhigh w=0.5u l=125u
XR7 r6 r7 vss rhigh w=0.5u l=125u
XR8 r7 r8 vss rhigh w=0.5u l=125u
XR9 r8 r9 vss rhigh w=0.5u l=125u
XR10 r9 r10 vss rhigh w=0.5u l=125u
XR11 r10 r11 vss rhigh w=0.5u l=125u
XR12 r11 r12 vss rhigh w=0.5u l=125u
XR13 r12 r13 vss rhigh w=0.5u l=125u
XR14 r13 r vss rhigh w=0.5u l=125u

* NMOS mirror
* Each branch is a self-cascode. The lower device (W/L 0.05) lifts ng to 0.13-0.23 V, so the
* start-up's pull device sits at Vgs = -V(ng) once started. The upper device (W/L 5) keeps the
* lower one's drain above 0.11 V in both branches, which holds the ratio within 4 % although
* pg and ng differ by 0.5 to 1.0 V.
XMN1a pg ng n1 vss sg13_lv_nmos w=10u l=2u
XMN1b n1 ng vss vss sg13_lv_nmos w=0.5u l=10u
XMN2a ng ng n2 vss sg13_lv_nmos w=10u l=2u
XMN2b n2 ng vss vss sg13_lv_nmos w=0.5u l=10u

* outputs: copies of the diode-side unit, L = 8 um, ib1 moves 0.05 % per 100 mV of load
XMO1a mirror1 pg vdd vdd sg13_lv_pmos w=4u l=8u
XMO1b mirror1 pg vdd vdd sg13_lv_pmos w=4u l=8u
XMO2 mirror2 pg vdd vdd sg13_lv_pmos w=4u l=8u

* output cascodes, gate on vss
* In the 0.1 V brown-out pg sits within 20 mV of vss, and each mirror unit leaks 0.4 nA at the
* fast corner. A cascode then has only the supply as its Vsg, and W/L = 0.0075 holds ib1 near
* 0.02 nA there. Running, it takes about 0.6 V of Vsg and leaves the mirror 0.48 V at the slow corner.
XMC1 ib1 vss mirror1 vdd sg13_lv_pmos w=0.15u l=20u
XMC2 ib2 vss mirror2 vdd sg13_lv_pmos w=0.15u l=20u

* estimated wire loads
Xw1 pg vss cparasitic c=10f
Xw2 ng vss cparasitic c=5f
Xw3 r vss cparasitic c=5f
Xw4 ib1 vss cparasitic c=20f
Xw5 ib2 vss cparasitic c=20f
Xw6 mirror1 vss cparasitic c=2f
Xw7 mirror2 vss cparasitic c=2f
.ends bias_core

* start-up
* A weak inverter reads pg at DC. sx stays low while the core is dead and goes to vdd once
* the sense copy outruns the leaker, and no capacitor sets when it acts.
.subckt bias_startup vdd vss pg ng

* sense: copy of the diode side, 16 nA at tt and 32 nA at the fast corner, 6x the leaker
XMSP sx pg vdd vdd sg13_lv_pmos w=2u l=1u

* leaker: Vgs = 0 at L = 10 um for the least corner spread
* It sinks 0.43 nA at tt and 5.3 nA at the fast corner. Its 39 pA at the slow corner still
* holds sx low against the few picoamps of a dead core.
XMSL sx vss vss vss sg13_lv_nmos w=3u l=10u

* inverter: narrow and long to limit the crowbar while sx crosses mid-rail
XMIP dd sx vdd vdd sg13_lv_pmos w=0.15u l=2u
XMIN dd sx vss vss sg13_lv_nmos w=0.15u l=1u

* pull device: pg down and ng up, up to 0.24 uA while dd is high
* Once started, its Vgs is -V(ng) and it leaks 28 fA at tt. A shorter device stopped
* ngspice with 'timestep too small' at the slow corner as the core snapped on.
XMI pg dd ng vss sg13_lv_nmos w=0.15u l=10u

* estimated wire loads
Xw1 sx vss cparasitic c=2f
Xw2 dd vss cparasitic c=2f
.ends bias_startup

* top
.subckt bias vdd vss ib1 ib2
Xc vdd vss ib1 ib2 pg ng bias_core
Xsu vdd vss pg ng bias_startup
.ends bias
