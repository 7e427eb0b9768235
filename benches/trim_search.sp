trim_search: first integrator offset at one trim code, temperature and supply
* fortrim.trim_search fills in the marked header, netlist, code and condition before each run.
.include @HEADER@
.include @NETLIST@
.temp @TEMP@
.param supply=@SUPPLY@ code=@CODE@
.param tclk=15.625u thold=120u

* supplies, references and clock
* At the slow corner the OTA settles about 100 us after the supply ramp, so the
* clock starts at 120 us.
Vdd vdd 0 pwl(0 0 10u {supply})
Vota vdda 0 pwl(0 0 10u {supply})
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Vck ck 0 pulse({supply} 0 {thold} 5n 5n {tclk/2-5n} {tclk})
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
Vy yy 0 pulse(0 {supply} {thold+0.75*tclk} 20n 20n {tclk-20n} {2*tclk})
Ry yy y 10k
Vyb yyb 0 pulse({supply} 0 {thold+0.75*tclk} 20n 20n {tclk-20n} {2*tclk})
Ryb yyb yb 10k
Xcy y 0 cparasitic c=20f
Xcyb yb 0 cparasitic c=20f

* trim bits of the code, through 1 kOhm each
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)}
Vt0 t0s 0 {b0*supply}
Vt1 t1s 0 {b1*supply}
Vt2 t2s 0 {b2*supply}
Vt3 t3s 0 {b3*supply}
Vt4 t4s 0 {b4*supply}
Vt5 t5s 0 {b5*supply}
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

.include @ROOT@/cells/int2.spice
Xref vrefp vrefn 0 vcm vcmi vtrp vtrn refdiv
Xbias vdd 0 ib1 ib2 bias
Xclk vdd 0 clk y yb p1 p1b p1d p1db p2 p2b p2d p2db da dab db dbb clockgen
Xdut vdda 0 inp inn vrefp vrefn vcmi vtrp vtrn vcm t0 t1 t2 t3 t4 t5
+ p1 p1b p2 p2b p1d p1db p2d p2db da dab db dbb ib1 v1p v1n int1
Xload vdd 0 v1p v1n vrefp vrefn vcmi vcm p1 p1b p2 p2b p1d p1db p2d p2db
+ da dab db dbb ib2 v2p v2n int2

* The decision comes from the bench, so the comparator is left out. Its kickback
* reaches v2 alone, and its latch edges took a fifth of the run time.

* restart the step after each clock edge
.include @ROOT@/benches/edge_steps.spice
Xsteps edge_steps start={thold} period={tclk}

* summing nodes and outputs start at their operating levels
.ic v(xdut.sump)=0.45 v(xdut.sumn)=0.45 v(v1p)=0.6 v(v1n)=0.6
+ v(xload.sump)=0.45 v(xload.sumn)=0.45 v(v2p)=0.6 v(v2n)=0.6

.control
save v1p v1n
* keep these equal to the netlist's parameters
let thold = 120u
let tclk = 15.625u
let first = 4
let last = 8
let tstop = thold + (last + 1)*tclk
echo "running code @CODE@ at @TEMP@ C and @SUPPLY@ V"
tran 50n $&tstop 0 200n uic
rusage time traniter tranpoints

* v1 at the end of phase 2 in cycles 4, 6 and 8
* The decision alternates, so every other cycle carries the same DAC charge and the
* samples lie on a line whose slope is the offset's share alone.
let vd = v(v1p) - v(v1n)
let n = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = first
while k <= last
  let tk = thold + k*tclk + tclk/2 - 100n
  meas tran vk find vd at=$&tk
  let n = n + 1
  let sx = sx + k
  let sy = sy + vk
  let sxx = sxx + k*k
  let sxy = sxy + k*vk
  let k = k + 2
end

* v1 gains a1 = Cs1/Cf1 = 1/4 of the input offset each cycle
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let offset_mv = 1000*slope/0.25
echo "temp_c = $temp"
echo "offset_mv = $&offset_mv"
.endc
.end
