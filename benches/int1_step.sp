int1_step: first integrator settling after a 200 mV output step
.param tclk=15.625u thold=120u

* supplies, references and clock
Vdd vdd 0 pwl(0 0 10u {vdd})
Vota vdda 0 pwl(0 0 10u {vdd})
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}

* hold phase 1 until thold, so the OTA rests before the first kick
* At the slow corner the OTA tail and output common mode settle about 100 us after
* the supply ramp, so the hold is 120 us and the resting tail is read over its last 19 us.
Vck ck 0 pulse({vdd} 0 {thold} 5n 5n {tclk/2-5n} {tclk})
Rck ck clk 1k
Xcclk clk 0 cparasitic c=50f

* full-scale input, sign changed in mid phase 2
Vip ip 0 pulse(0.8 0.4 {thold+tclk/4} 50n 50n {tclk-50n} {2*tclk})
Vin in 0 pulse(0.4 0.8 {thold+tclk/4} 50n 50n {tclk-50n} {2*tclk})
Rip ip inp 10k
Rin in inn 10k

* pin and wire capacitance at the inputs
Xcinp inp 0 cparasitic c=500f
Xcinn inn 0 cparasitic c=500f

* decision against the input, changed in mid phase 1
Vy yy 0 pulse(0 {vdd} {thold+0.75*tclk} 20n 20n {tclk-20n} {2*tclk})
Ry yy y 10k
Vyb yyb 0 pulse({vdd} 0 {thold+0.75*tclk} 20n 20n {tclk-20n} {2*tclk})
Ryb yyb yb 10k
Xcy y 0 cparasitic c=20f
Xcyb yb 0 cparasitic c=20f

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

* ammeter on ib1
Vib ib1 ib1dut 0

.include $ROOT/cells/int2.spice
Xref vrefp vrefn 0 vcm vcmi vtrp vtrn refdiv
Xbias vdd 0 ib1 ib2 bias
Xclk vdd 0 clk y yb p1 p1b p1d p1db p2 p2b p2d p2db da dab db dbb clockgen
Xdut vdda 0 inp inn vrefp vrefn vcmi vtrp vtrn vcm t0 t1 t2 t3 t4 t5
+ p1 p1b p2 p2b p1d p1db p2d p2db da dab db dbb ib1dut v1p v1n int1
Xload vdd 0 v1p v1n vrefp vrefn vcmi vcm p1 p1b p2 p2b p1d p1db p2d p2db
+ da dab db dbb ib2 v2p v2n int2

* The decision comes from the bench, so the comparator is left out. Its kickback
* reaches v2 alone, and its latch edges took a fifth of the run time.

* restart the step after each clock edge
.include $ROOT/benches/edge_steps.spice
Xsteps edge_steps start={thold} period={tclk}

* summing nodes and outputs start at their operating levels
.ic v(xdut.sump)=0.45 v(xdut.sumn)=0.45 v(v1p)=0.6 v(v1n)=0.6
+ v(xload.sump)=0.45 v(xload.sumn)=0.45 v(v2p)=0.6 v(v2n)=0.6

.control
* The tail devices are found in the netlist by their terminals (fortrim/int1_step.py),
* because the extraction renumbers them.
save v1p v1n i(vib) %tail_probes%
* keep these equal to the netlist's parameters
let thold = 120u
let tclk = 15.625u
let tstop = thold + 6*tclk
echo "running 120 us at rest, then six cycles"
tran 50n $&tstop 0 50n uic
rusage time traniter tranpoints

let vd = v(v1p) - v(v1n)
let mirror = %tail_mirror%
let boost = %tail_boost%
let tail = mirror + boost
let ib = i(vib)
%waves%

* resting tail, clock held in phase 1
* The tail mirror is five units of the PMOS bias unit, and no boost flows at rest.
let r0 = thold - 20u
let r1 = thold - 1u
meas tran irest avg tail from=$&r0 to=$&r1
meas tran ibrest avg ib from=$&r0 to=$&r1
meas tran iboostrest avg boost from=$&r0 to=$&r1
let tail_rest_ratio = irest/(5*ibrest)
let boost_rest_share = iboostrest/irest

* rising step in the phase 2 of cycle 4, falling step in cycle 5
let kr = thold + 4*tclk
let kf = thold + 5*tclk
let er = kr + tclk/2 - 100n
let ef = kf + tclk/2 - 100n
meas tran vstart find vd at=$&kr
meas tran vfr find vd at=$&er
meas tran vff find vd at=$&ef
let errr = abs(vd - vfr)
let errf = abs(vd - vff)
meas tran tr when errr=1m cross=last from=$&kr to=$&er
meas tran tf when errf=1m cross=last from=$&kf to=$&ef
let settle_us = 1e6*(tr - kr)
if tf - kf > tr - kr
  let settle_us = 1e6*(tf - kf)
end

* expected step +(Cs1/Cf1)*0.8 V = +200 mV
let step_mv = 1000*(vfr - vstart)

* boost within the kicked phase and its return at the fall of p2
meas tran ipeak max tail from=$&kr to=$&er
let ihalf = (ipeak + irest)/2
meas tran tpeak when tail=ihalf rise=1 from=$&kr to=$&er
meas tran iend find tail at=$&er
let tail_boost = ipeak/irest
let tail_return = iend/irest
* boost delay to halfway between rest and peak
let boost_delay_us = 1e6*(tpeak - kr)
let tail_rest_na = 1e9*irest
let tail_peak_na = 1e9*ipeak
let ib1_na = 1e9*ibrest

echo "settle_us = $&settle_us"
echo "step_mv = $&step_mv"
echo "ib1_na = $&ib1_na"
echo "tail_rest_na = $&tail_rest_na"
echo "tail_peak_na = $&tail_peak_na"
echo "boost_delay_us = $&boost_delay_us"
echo "tail_rest_ratio = $&tail_rest_ratio"
echo "tail_boost = $&tail_boost"
echo "tail_return = $&tail_return"
echo "boost_rest_share = $&boost_rest_share"
.endc
.end
