* clockgen transient
.param period=15.625u

* supplies, the load switches and the comparator on their own
Vdd vdd 0 {vdd}
Vwell well 0 {vdd}
Vsw sw 0 0.6
Vddc vddc 0 {vdd}

* clock through the source resistance of the pad buffer
Vclk clksrc 0 PULSE({vdd} 0 {period/2} 5n 5n {period/2-5n} {period})
Rclk clksrc clk 1k

* decisions 1 0 0 1 1 0 1 0 1, each 300 ns after the rising clock edge
Vy ysrc 0 PWL(0 {vdd} 15.925u {vdd} 15.930u 0 47.175u 0 47.180u {vdd} 78.425u {vdd} 78.430u 0
+ 94.050u 0 94.055u {vdd} 109.675u {vdd} 109.680u 0 125.300u 0 125.305u {vdd})
Vyb ybsrc 0 PWL(0 0 15.925u 0 15.930u {vdd} 47.175u {vdd} 47.180u 0 78.425u 0 78.430u {vdd}
+ 94.050u {vdd} 94.055u 0 109.675u 0 109.680u {vdd} 125.300u {vdd} 125.305u 0)
Ry ysrc y 10k
Ryb ybsrc yb 10k

Xdut vdd 0 clk y yb p1 p1b p1d p1db p2 p2b p2d p2db da dab db dbb clockgen

* comparator clocked by p1
Vcp cpsrc 0 0.601
Vcn cnsrc 0 0.599
Rcp cpsrc cinp 10k
Rcn cnsrc cinn 10k
Xcmp vddc 0 cinp cinn p1 q qb comparator

* switch gates of int1 and int2, w=0.3u l=0.5u at a 0.6 V channel
* Counted from cells/int1.spice and cells/int2.spice: p1 6, p2 4, p1d 10, p2d 6,
* da and db 4 each, and the complements alike. The comparator on p1 is the real one above.
XNp1_0 sw p1 sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp1_1 sw p1 sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp1_2 sw p1 sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp1_3 sw p1 sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp1_4 sw p1 sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp1_5 sw p1 sw 0 sg13_lv_nmos w=0.3u l=0.5u
XPp1b_0 sw p1b sw well sg13_lv_pmos w=0.3u l=0.5u
XPp1b_1 sw p1b sw well sg13_lv_pmos w=0.3u l=0.5u
XPp1b_2 sw p1b sw well sg13_lv_pmos w=0.3u l=0.5u
XPp1b_3 sw p1b sw well sg13_lv_pmos w=0.3u l=0.5u
XPp1b_4 sw p1b sw well sg13_lv_pmos w=0.3u l=0.5u
XPp1b_5 sw p1b sw well sg13_lv_pmos w=0.3u l=0.5u
XNp2_0 sw p2 sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp2_1 sw p2 sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp2_2 sw p2 sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp2_3 sw p2 sw 0 sg13_lv_nmos w=0.3u l=0.5u
XPp2b_0 sw p2b sw well sg13_lv_pmos w=0.3u l=0.5u
XPp2b_1 sw p2b sw well sg13_lv_pmos w=0.3u l=0.5u
XPp2b_2 sw p2b sw well sg13_lv_pmos w=0.3u l=0.5u
XPp2b_3 sw p2b sw well sg13_lv_pmos w=0.3u l=0.5u
XNp1d_0 sw p1d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp1d_1 sw p1d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp1d_2 sw p1d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp1d_3 sw p1d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp1d_4 sw p1d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp1d_5 sw p1d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp1d_6 sw p1d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp1d_7 sw p1d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp1d_8 sw p1d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp1d_9 sw p1d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XPp1db_0 sw p1db sw well sg13_lv_pmos w=0.3u l=0.5u
XPp1db_1 sw p1db sw well sg13_lv_pmos w=0.3u l=0.5u
XPp1db_2 sw p1db sw well sg13_lv_pmos w=0.3u l=0.5u
XPp1db_3 sw p1db sw well sg13_lv_pmos w=0.3u l=0.5u
XPp1db_4 sw p1db sw well sg13_lv_pmos w=0.3u l=0.5u
XPp1db_5 sw p1db sw well sg13_lv_pmos w=0.3u l=0.5u
XPp1db_6 sw p1db sw well sg13_lv_pmos w=0.3u l=0.5u
XPp1db_7 sw p1db sw well sg13_lv_pmos w=0.3u l=0.5u
XPp1db_8 sw p1db sw well sg13_lv_pmos w=0.3u l=0.5u
XPp1db_9 sw p1db sw well sg13_lv_pmos w=0.3u l=0.5u
XNp2d_0 sw p2d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp2d_1 sw p2d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp2d_2 sw p2d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp2d_3 sw p2d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp2d_4 sw p2d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNp2d_5 sw p2d sw 0 sg13_lv_nmos w=0.3u l=0.5u
XPp2db_0 sw p2db sw well sg13_lv_pmos w=0.3u l=0.5u
XPp2db_1 sw p2db sw well sg13_lv_pmos w=0.3u l=0.5u
XPp2db_2 sw p2db sw well sg13_lv_pmos w=0.3u l=0.5u
XPp2db_3 sw p2db sw well sg13_lv_pmos w=0.3u l=0.5u
XPp2db_4 sw p2db sw well sg13_lv_pmos w=0.3u l=0.5u
XPp2db_5 sw p2db sw well sg13_lv_pmos w=0.3u l=0.5u
XNda_0 sw da sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNda_1 sw da sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNda_2 sw da sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNda_3 sw da sw 0 sg13_lv_nmos w=0.3u l=0.5u
XPdab_0 sw dab sw well sg13_lv_pmos w=0.3u l=0.5u
XPdab_1 sw dab sw well sg13_lv_pmos w=0.3u l=0.5u
XPdab_2 sw dab sw well sg13_lv_pmos w=0.3u l=0.5u
XPdab_3 sw dab sw well sg13_lv_pmos w=0.3u l=0.5u
XNdb_0 sw db sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNdb_1 sw db sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNdb_2 sw db sw 0 sg13_lv_nmos w=0.3u l=0.5u
XNdb_3 sw db sw 0 sg13_lv_nmos w=0.3u l=0.5u
XPdbb_0 sw dbb sw well sg13_lv_pmos w=0.3u l=0.5u
XPdbb_1 sw dbb sw well sg13_lv_pmos w=0.3u l=0.5u
XPdbb_2 sw dbb sw well sg13_lv_pmos w=0.3u l=0.5u
XPdbb_3 sw dbb sw well sg13_lv_pmos w=0.3u l=0.5u

* wire of the phase lines across both integrators, estimated
Xw_p1 p1 0 cparasitic c=10f
Xw_p1b p1b 0 cparasitic c=10f
Xw_p2 p2 0 cparasitic c=10f
Xw_p2b p2b 0 cparasitic c=10f
Xw_p1d p1d 0 cparasitic c=5f
Xw_p1db p1db 0 cparasitic c=5f
Xw_p2d p2d 0 cparasitic c=5f
Xw_p2db p2db 0 cparasitic c=5f
Xw_da da 0 cparasitic c=5f
Xw_dab dab 0 cparasitic c=5f
Xw_db db 0 cparasitic c=5f
Xw_dbb dbb 0 cparasitic c=5f

* restart the step after each clock edge
.include $ROOT/benches/edge_steps.spice
Xsteps edge_steps start={period/2} period={period}

.control
save vdd clk y yb p1 p1b p1d p1db p2 p2b p2d p2db da dab db dbb i(Vdd)
tran 1n 140.625u 0 20n
rusage time traniter tranpoints

let period = 15.625u
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* measure non-overlap, lag and clock-to-p1 delay over cycles 2 to 7
echo "measuring phase timing"
let nonoverlap = 1
let lag = 1
let p1delay = 0
let k = 2
while k <= 7
  let t1 = k*period + period/4
  let t2 = k*period + 3*period/4
  let t0 = k*period - period/4
  let a = -1
  let b = -1
  let c = -1
  let d = -1
  let e = 1
  meas tran a TRIG v(p1d) VAL=$&half FALL=1 TD=$&t1 TARG v(p2) VAL=$&half RISE=1 TD=$&t1
  meas tran b TRIG v(p2d) VAL=$&half FALL=1 TD=$&t2 TARG v(p1) VAL=$&half RISE=1 TD=$&t2
  meas tran c TRIG v(p1) VAL=$&half FALL=1 TD=$&t1 TARG v(p1d) VAL=$&half FALL=1 TD=$&t1
  meas tran d TRIG v(p2) VAL=$&half FALL=1 TD=$&t2 TARG v(p2d) VAL=$&half FALL=1 TD=$&t2
  meas tran e TRIG v(clk) VAL=$&half RISE=1 TD=$&t0 TARG v(p1) VAL=$&half RISE=1 TD=$&t0
  if a < nonoverlap
    let nonoverlap = a
  end
  if b < nonoverlap
    let nonoverlap = b
  end
  if c < lag
    let lag = c
  end
  if d < lag
    let lag = d
  end
  if e > p1delay
    let p1delay = e
  end
  let k = k + 1
end

* check levels between edges and the edge times of cycle 3
* The first window holds the y edge, so coupling from y into the select lines counts.
echo "measuring rails and edges"
let rail = 0
let edge = 0
let t0 = 3*period - period/4
let ta1 = 3*period + 200n
let ta2 = 3*period + period/2 - 100n
let tb1 = 3*period + period/2 + 200n
let tb2 = 4*period - 100n
foreach node p1 p1b p1d p1db p2 p2b p2d p2db da dab db dbb
  meas tran amax MAX v($node) FROM=$&ta1 TO=$&ta2
  meas tran amin MIN v($node) FROM=$&ta1 TO=$&ta2
  meas tran bmax MAX v($node) FROM=$&tb1 TO=$&tb2
  meas tran bmin MIN v($node) FROM=$&tb1 TO=$&tb2
  let va = amax
  if amin > half
    let va = supply - amin
  end
  let vb = bmax
  if bmin > half
    let vb = supply - bmin
  end
  if va > rail
    let rail = va
  end
  if vb > rail
    let rail = vb
  end
  let rise = 1
  let fall = 1
  meas tran rise TRIG v($node) VAL=$&low RISE=1 TD=$&t0 TARG v($node) VAL=$&high RISE=1 TD=$&t0
  meas tran fall TRIG v($node) VAL=$&high FALL=1 TD=$&t0 TARG v($node) VAL=$&low FALL=1 TD=$&t0
  if rise > edge
    let edge = rise
  end
  if fall > edge
    let edge = fall
  end
end

* expect da = y and db = yb all through phase 2, both low all through phase 1
echo "checking DAC select"
let select_errors = 0
let decision = vector(9)
let decision[0] = 1
let decision[1] = 0
let decision[2] = 0
let decision[3] = 1
let decision[4] = 1
let decision[5] = 0
let decision[6] = 1
let decision[7] = 0
let decision[8] = 1
let k = 1
while k <= 7
  let t1 = k*period + period/16
  let t2 = k*period + period/2
  let t3 = k*period + 5*period/8
  let t4 = k*period + 15*period/16
  meas tran damax1 MAX v(da) FROM=$&t1 TO=$&t2
  meas tran dbmax1 MAX v(db) FROM=$&t1 TO=$&t2
  meas tran damin2 MIN v(da) FROM=$&t3 TO=$&t4
  meas tran damax2 MAX v(da) FROM=$&t3 TO=$&t4
  meas tran dbmin2 MIN v(db) FROM=$&t3 TO=$&t4
  meas tran dbmax2 MAX v(db) FROM=$&t3 TO=$&t4
  let select_errors = select_errors + (damax1 gt low) + (dbmax1 gt low)
  if decision[k] > 0.5
    let select_errors = select_errors + (damin2 lt high) + (dbmax2 gt low)
  else
    let select_errors = select_errors + (dbmin2 lt high) + (damax2 gt low)
  end
  let k = k + 1
end

* average supply current over cycles 2 to 7
let t1 = 2*period
let t2 = 8*period
meas tran iavg AVG i(Vdd) FROM=$&t1 TO=$&t2

let nonoverlap_ns = nonoverlap*1e9
let lag_ns = lag*1e9
let p1_delay_ns = p1delay*1e9
let clockgen_na = -iavg*1e9
let rail_mv = rail*1e3
let edge_ns = edge*1e9
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "lag_ns = $&lag_ns"
echo "p1_delay_ns = $&p1_delay_ns"
echo "clockgen_na = $&clockgen_na"
echo "rail_mv = $&rail_mv"
echo "edge_ns = $&edge_ns"
echo "select_errors = $&select_errors"
.endc
.end
