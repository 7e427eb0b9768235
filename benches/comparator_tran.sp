* comparator transient
.param period=15.625u

* supplies, the comparator on its own
Vdd vdd 0 {vdd}
Vwell well 0 {vdd}
Vmid mid 0 0.6

* p1 from a clock generator output stage, edges of 1 ns and about 5 kOhm
Vclk clksrc 0 PULSE(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
Rclk clksrc clk 5k

* switch gates and wire on p1
Xw_clk clk 0 cparasitic c=25f

* second integrator outputs, +1 mV and -1 mV in turn, changed in mid reset
Vinp inpsrc 0 PWL(0 0.6005 19.5312u 0.6005 19.5413u 0.5995
+ 35.1562u 0.5995 35.1662u 0.6005 50.7812u 0.6005 50.7912u 0.5995
+ 66.4062u 0.5995 66.4163u 0.6005 82.0312u 0.6005 82.0413u 0.5995
+ 97.6562u 0.5995 97.6663u 0.6005 113.2812u 0.6005 113.2913u 0.5995
+ 128.9062u 0.5995 128.9162u 0.6005)
Vinn innsrc 0 PWL(0 0.5995 19.5312u 0.5995 19.5413u 0.6005
+ 35.1562u 0.6005 35.1662u 0.5995 50.7812u 0.5995 50.7912u 0.6005
+ 66.4062u 0.6005 66.4163u 0.5995 82.0312u 0.5995 82.0413u 0.6005
+ 97.6562u 0.6005 97.6663u 0.5995 113.2812u 0.5995 113.2913u 0.6005
+ 128.9062u 0.6005 128.9162u 0.5995)
Rinp inpsrc inp 100k
Rinn innsrc inn 100k

* second integrator outputs, which take the kickback
* About 40 fF a side counted from int2: 10 fF of wire, the OTA2 output drains and
* Cf2 in series with the summing node, held off here by the source resistance.
Xw_inp inp 0 cparasitic c=40f
Xw_inn inn 0 cparasitic c=40f

Xdut vdd 0 inp inn clk q qb comparator

* DAC select gates of the clock generator and the output wire
XNq mid q mid 0 sg13_lv_nmos w=0.3u l=0.13u
XPq mid q mid well sg13_lv_pmos w=0.15u l=0.13u
XNqb mid qb mid 0 sg13_lv_nmos w=0.3u l=0.13u
XPqb mid qb mid well sg13_lv_pmos w=0.15u l=0.13u
Xw_q q 0 cparasitic c=5f
Xw_qb qb 0 cparasitic c=5f

* restart the step after each clock edge
.include $ROOT/benches/edge_steps.spice
Xsteps edge_steps start={period/2} period={period}

.control
save vdd clk inp inn q qb i(Vdd)
tran 1n 140.625u 0 20n
rusage time traniter tranpoints

let period = 15.625u
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* resolve time of decisions 1 to 7, each one flips q
echo "measuring resolve time"
let resolve = 0
let k = 1
while k <= 7
  let td = (k + 0.5)*period - 100n
  let tq = 1
  let tqb = 1
  if k % 2 = 0
    meas tran tq TRIG v(clk) VAL=$&half RISE=1 TD=$&td TARG v(q) VAL=$&high RISE=1 TD=$&td
    meas tran tqb TRIG v(clk) VAL=$&half RISE=1 TD=$&td TARG v(qb) VAL=$&low FALL=1 TD=$&td
  else
    meas tran tq TRIG v(clk) VAL=$&half RISE=1 TD=$&td TARG v(q) VAL=$&low FALL=1 TD=$&td
    meas tran tqb TRIG v(clk) VAL=$&half RISE=1 TD=$&td TARG v(qb) VAL=$&high RISE=1 TD=$&td
  end
  if tq > resolve
    let resolve = tq
  end
  if tqb > resolve
    let resolve = tqb
  end
  let k = k + 1
end

* expect q high after +1 mV, low after -1 mV, held through the next reset
echo "checking decisions"
let decision_errors = 0
let k = 0
while k <= 7
  let ts = (k + 1.25)*period
  meas tran vq FIND v(q) AT=$&ts
  meas tran vqb FIND v(qb) AT=$&ts
  if k % 2 = 0
    let decision_errors = decision_errors + ((vq lt high) or (vqb gt low))
  else
    let decision_errors = decision_errors + ((vq gt low) or (vqb lt high))
  end
  let k = k + 1
end

* average supply current over cycles 1 to 8
let t1 = period
let t2 = 9*period
meas tran iavg AVG i(Vdd) FROM=$&t1 TO=$&t2

let resolve_ns = resolve*1e9
let comparator_na = -iavg*1e9
echo "resolve_ns = $&resolve_ns"
echo "decision_errors = $&decision_errors"
echo "comparator_na = $&comparator_na"
.endc
.end
