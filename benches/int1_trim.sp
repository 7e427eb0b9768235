int1_trim: first integrator offset at trim codes 0 and 63
.param tclk=15.625u thold=200u code=0

* supplies, references and clock
Vdd vdd 0 pwl(0 0 10u {vdd})
Vota vdda 0 pwl(0 0 10u {vdd})
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Vck ck 0 pulse({vdd} 0 {thold} 5n 5n {tclk/2-5n} {tclk})
Rck ck clk 1k
Xcclk clk 0 cparasitic c=50f

* inputs shorted at 0.6 V through 10 kOhm each
Vic ic 0 0.6
Rip ic inp 10k
Rin ic inn 10k

* pin and wire capacitance at the inputs
Xcinp inp 0 cparasitic c=500f
Xcinn inn 0 cparasitic c=500f

* decision alternates, so the DAC adds nothing over each pair of cycles
Vy yy 0 pulse(0 {vdd} {thold+0.75*tclk} 20n 20n {tclk-20n} {2*tclk})
Ry yy y 10k
Vyb yyb 0 pulse({vdd} 0 {thold+0.75*tclk} 20n 20n {tclk-20n} {2*tclk})
Ryb yyb yb 10k
Xcy y 0 cparasitic c=20f
Xcyb yb 0 cparasitic c=20f

* trim bits of the code, through 1 kOhm each
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)}
Vt0 t0s 0 {b0*vdd}
Vt1 t1s 0 {b1*vdd}
Vt2 t2s 0 {b2*vdd}
Vt3 t3s 0 {b3*vdd}
Vt4 t4s 0 {b4*vdd}
Vt5 t5s 0 {b5*vdd}
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k
Rt5 t5s t5 1k
Xct0 t0 0 cparasitic c=20f
Xct1 t1 0 cparasitic c=20f
Xct2 t2 0 cparasitic c=20f
Xct3 t3 0 cparasitic c=20f
Xct4 t4 0 cparasitic c=20f
Xct5 t5 0 cparasitic c=20f

.include $ROOT/cells/int2.spice
Xref vrefp vrefn 0 vcm vcmi vtrp vtrn refdiv
Xbias vdd 0 ib1 ib2 bias
Xclk vdd 0 clk y yb p1 p1b p1d p1db p2 p2b p2d p2db da dab db dbb clockgen
Xdut vdda 0 inp inn vrefp vrefn vcmi vtrp vtrn vcm t0 t1 t2 t3 t4 t5
+ p1 p1b p2 p2b p1d p1db p2d p2db da dab db dbb ib1 v1p v1n int1
Xload vdd 0 v1p v1n vrefp vrefn vcmi vcm p1 p1b p2 p2b p1d p1db p2d p2db
+ da dab db dbb ib2 v2p v2n int2
Xcmp vdd 0 v2p v2n p1 q qb comparator

* summing nodes and outputs start at their operating levels
.ic v(xdut.sump)=0.45 v(xdut.sumn)=0.45 v(v1p)=0.6 v(v1n)=0.6
+ v(xload.sump)=0.45 v(xload.sumn)=0.45 v(v2p)=0.6 v(v2n)=0.6

.control
save v1p v1n
* keep these equal to the netlist's parameters
let thold = 200u
let tclk = 15.625u
let tstop = thold + 21*tclk
let ta = thold + 4*tclk + tclk/2 - 100n
let tb = thold + 20*tclk + tclk/2 - 100n

* run code 0, then code 63 on the same mismatch draw
echo "running code 0"
tran 50n $&tstop 0 50n uic
let vd = v(v1p) - v(v1n)
meas tran va find vd at=$&ta
meas tran vb find vd at=$&tb
* v1 gains a1 = Cs1/Cf1 = 1/4 of the input offset each cycle
let low_end_mv = 1000*(vb - va)/(16*0.25)
* keep the figure in a variable, because the next run starts a new plot
set low_end = "$&low_end_mv"
rusage time
echo "running code 63"
alterparam code = 63
reset
tran 50n $&tstop 0 50n uic
let vd = v(v1p) - v(v1n)
meas tran va find vd at=$&ta
meas tran vb find vd at=$&tb
let high_end_mv = 1000*(vb - va)/(16*0.25)
let low_end_mv = $low_end

* expected step 4*k*Cu*(vtrp - vtrn)/Cs1 = 0.262 mV on the schematic
let step_mv = (high_end_mv - low_end_mv)/63
echo "low_end_mv = $&low_end_mv"
echo "high_end_mv = $&high_end_mv"
echo "step_mv = $&step_mv"
rusage time
.endc
.end
