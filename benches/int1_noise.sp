int1_noise: first integrator noise in each phase, input-referred in 250 Hz
.param phase=1

* static phases
* Phase 1 samples the input on Cs1. Phase 2 integrates with y = +1.
.param on1={phase==1 ? vdd : 0} on2={phase==2 ? vdd : 0}

* supplies and references
* The DAC takes its own copy of the references, so refdiv stays on the other one.
Vdd vdd 0 {vdd}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Vrpd vrefpd 0 {vrefp}
Vrnd vrefnd 0 {vrefn}

* inputs shorted at 0.6 V through 10 kOhm each
Vic ic 0 DC 0.6 AC 1
Rip ic inp 10k
Rin ic inn 10k
Xcinp inp 0 cparasitic c=500f
Xcinn inn 0 cparasitic c=500f

* clock pins held through 1 kOhm
Vp1 s1 0 {on1}
Vp1b s1b 0 {vdd-on1}
Vp2 s2 0 {on2}
Vp2b s2b 0 {vdd-on2}
Rp1 s1 p1 1k
Rp1d s1 p1d 1k
Rp1b s1b p1b 1k
Rp1db s1b p1db 1k
Rp2 s2 p2 1k
Rp2d s2 p2d 1k
Rp2b s2b p2b 1k
Rp2db s2b p2db 1k
Rda s2 da 1k
Rdab s2b dab 1k
Rdb 0 db 1k
Rdbb vdd dbb 1k

* trim at code 32
Rt5 vdd t5 1k
Rt0 0 t0 1k
Rt1 0 t1 1k
Rt2 0 t2 1k
Rt3 0 t3 1k
Rt4 0 t4 1k

Xref vrefp vrefn 0 vcm vcmi vtrp vtrn refdiv
Xbias vdd 0 ib1 ib2 bias
Xdut vdd 0 inp inn vrefpd vrefnd vcmi vtrp vtrn vcm t0 t1 t2 t3 t4 t5
+ p1 p1b p2 p2b p1d p1db p2d p2db da dab db dbb ib1 v1p v1n int1
.include $ROOT/cells/int2.spice
Xload vdd 0 v1p v1n vrefp vrefn vcmi vcm p1 p1b p2 p2b p1d p1db p2d p2db
+ s2 s2b 0 vdd ib2 v2p v2n int2

* DC paths for the floating nodes
* The summing nodes and node T hold charge, so .noise would find no operating point.
* Noiseless resistors set their DC levels against the switches' leakage, and the feedback
* ones close the loops at DC with a gain of 11. Weaker ones left phase 2 without an
* operating point. The loop still holds the summing nodes at the OTA's own input noise
* below 160 Hz, where the resistors take over from the capacitors.
Rsp xdut.sump vcmi 1e9 noisy=0
Rsn xdut.sumn vcmi 1e9 noisy=0
Rfp v1p xdut.sump 1e10 noisy=0
Rfn v1n xdut.sumn 1e10 noisy=0
Rtp xdut.tp vcmi 1e9 noisy=0
Rtn xdut.tn vcmi 1e9 noisy=0
Rsp2 xload.sump vcmi 1e9 noisy=0
Rsn2 xload.sumn vcmi 1e9 noisy=0
Rfp2 v2p xload.sump 1e10 noisy=0
Rfn2 v2n xload.sumn 1e10 noisy=0

* sampled node
* Phase 1 leaves its noise across Cs1. Phase 2 leaves the summing-node voltage on the
* right plates, which the input sees through Cs1 and the coupled trim array.
Esamp samp 0 vol='phase==1 ? v(xdut.lp,xdut.rp)-v(xdut.ln,xdut.rn) : v(xdut.sump,xdut.sumn)'

.control
set filetype=ascii

* run phase 1
echo "running phase 1"
alterparam phase = 1
reset
noise v(samp) Vic dec 40 1 1e8 1
setplot noise1
write phase1.raw
destroy all

* run phase 2
echo "running phase 2"
alterparam phase = 2
reset
noise v(samp) Vic dec 40 1 1e8 1
setplot noise1
write phase2.raw
rusage time
.endc
.end
