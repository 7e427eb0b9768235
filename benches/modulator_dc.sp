modulator_dc: whole modulator at half full scale
.param tclk=15.625u vin=0.2

* Time steps held to a seventh of the default truncation error. The PSP devices
* have no voltage limiting, and on a logic edge taken in one long step a Newton
* iterate ran to -1e8 V, the model returned NaN and ngspice stopped with
* 'timestep too small'. Shorter steps keep the iterates near the solution.
.option trtol=1

* Pivot threshold back at the solver's default for this deck alone. The 320-cycle
* run at trtol = 1 ran every corner with it, while the edge breakpoints with
* pivrel = 0.1 stopped at tt and at the slow corner once the drawn cells had lost
* their wire loads.
.option pivrel=1e-3

* supply, references and clock
* The supply stands at its level from the start, so the operating point has the bias
* and both OTAs running. From a 10 us ramp the OTAs settled only after about 100 us at
* the slow corner and the loop overloaded until cycle 40; from the operating point it
* is in its period-4 cycle by cycle 9. Start-up is bias_start's.
Vdd vdd 0 {vdd}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Vck ck 0 pulse(0 {vdd} 5u 5n 5n {tclk/2-5n} {tclk})
Rck ck clk 1k
Xcclk clk 0 cparasitic c=50f

* inputs at 0.7 V and 0.5 V through 10 kOhm
Vip ip 0 {0.6+vin/2}
Vin in 0 {0.6-vin/2}
Rip ip inp 10k
Rin in inn 10k

* pin and wire capacitance at the inputs
Xcinp inp 0 cparasitic c=500f
Xcinn inn 0 cparasitic c=500f

* trim at code 32
Vhi hi 0 {vdd}
Rt5 hi t5 1k
Rt0 0 t0 1k
Rt1 0 t1 1k
Rt2 0 t2 1k
Rt3 0 t3 1k
Rt4 0 t4 1k
Xct0 t0 0 cparasitic c=20f
Xct1 t1 0 cparasitic c=20f
Xct2 t2 0 cparasitic c=20f
Xct3 t3 0 cparasitic c=20f
Xct4 t4 0 cparasitic c=20f
Xct5 t5 0 cparasitic c=20f

.include $ROOT/cells/int2.spice
.include $ROOT/cells/fortrim_dsm.spice
Xdut vdd 0 inp inn vrefp vrefn clk t0 t1 t2 t3 t4 t5 y fortrim_dsm

* decimator input and wire
Xwy y 0 cparasitic c=10f

* restart the step after each clock edge
* trtol = 1 alone let the slow corner stop 30 ns after a rising clock edge at 4.74 ms
* on the repaired OTA, so edges are also taken in steps of a nanosecond or less.
.include $ROOT/benches/edge_steps.spice
Xsteps edge_steps start=5u period={tclk}

* summing nodes and outputs held at their levels in the operating point
.ic v(xdut.xint1.sump)=0.45 v(xdut.xint1.sumn)=0.45 v(xdut.v1p)=0.6 v(xdut.v1n)=0.6
+ v(xdut.xint2.sump)=0.45 v(xdut.xint2.sumn)=0.45 v(xdut.v2p)=0.6 v(xdut.v2n)=0.6

.control
save v(y) i(vdd) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
* 16 settling cycles then 256 measured ones, clock from 5 us
echo "running 272 cycles"
tran 100n 4.255m 0 100n
rusage time traniter tranpoints
* integrator outputs at the end of phase 2 before the decision of cycle 16, where
* the model starts
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
meas tran v1_start_v find v1 at=254.9u
meas tran v2_start_v find v2 at=254.9u
* analog current over the 256 measured cycles; references and inputs have their own sources
meas tran isup avg i(vdd) from=255u to=4.255m
let supply = -1e9*isup
echo "supply_na = $&supply"
wrdata y.txt v(y)
.endc
.end
