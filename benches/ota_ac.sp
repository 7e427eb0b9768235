* OTA loop gain with its integrator load
.param stage=1 phase=2

* Supplies and references
Vdd vdd 0 {vdd}
Vota vdd vddota 0
Vcmi vcmi 0 0.45
Vocm vocm 0 0.6 AC 0

* Bias cell, one output to the OTA and the other to its own diode
.include $ROOT/benches/stage_bias.spice
Xsb vdd ib stage_bias stage={stage}

Xdut vddota 0 inp inn outp outn vocm ib ota

* Input common mode through a large inductor
* A 1e10 Ohm resistor let the operating point stop with OTA2's inputs 0.1 V above
* vcmi at the slow corner, since the Newton check is on voltages and the residual
* current through the resistor went unchecked. The inductor holds vcmi exactly at
* DC and is above 6 GOhm from 1 Hz.
Lcmp inp vcmi 1e9
Lcmn inn vcmi 1e9

* Loop break at the outputs, OTA side outp and outn
Vbp fbp outp DC 0 AC 0
Vbn fbn outn DC 0 AC 0
Ibp 0 fbp DC 0 AC 0
Ibn 0 fbn DC 0 AC 0

* Feedback, summing node and output loads
* Capacitor sides in um for cap_cmim at 1.5 fF/um2 plus perimeter
XCfp fbp inn cap_cmim w={stage==1 ? 23.04u : 16.28u} l={stage==1 ? 23.04u : 16.28u}
XCfn fbn inp cap_cmim w={stage==1 ? 23.04u : 16.28u} l={stage==1 ? 23.04u : 16.28u}

* Summing node
* phase 2: Cs1 and Ca in series with the trim array (218 fF), or Cs2 and Cd2 (300 fF)
* phase 1: the right plates are off, only the drains of the open switches remain (2 fF)
XCsp inn 0 cap_cmim w={phase==2 ? (stage==1 ? 12.03u : 14.09u) : 1.14u} l={phase==2 ? (stage==1 ? 12.03u : 14.09u) : 1.14u}
XCsn inp 0 cap_cmim w={phase==2 ? (stage==1 ? 12.03u : 14.09u) : 1.14u} l={phase==2 ? (stage==1 ? 12.03u : 14.09u) : 1.14u}
* summing-node wire, plus the right-plate wire in phase 2
XWsp inn 0 cparasitic c={phase==2 ? 9f : 5f}
XWsn inp 0 cparasitic c={phase==2 ? 9f : 5f}

* Output
* Cs2 (200 fF) in stage 1 phase 1, otherwise open switches or the comparator gate (2 fF)
XClp fbp 0 cap_cmim w={phase==1 ? (stage==1 ? 11.49u : 1.16u) : 1.16u} l={phase==1 ? (stage==1 ? 11.49u : 1.16u) : 1.16u}
XCln fbn 0 cap_cmim w={phase==1 ? (stage==1 ? 11.49u : 1.16u) : 1.16u} l={phase==1 ? (stage==1 ? 11.49u : 1.16u) : 1.16u}
* stage 1: int1 and top-level output wires (20 fF), plus the Cs2 left-plate wire in phase 1
* stage 2: int2 output wire (10 fF) and the rest of the 1 um2 comparator gate (8 fF)
XWlp fbp 0 cparasitic c={stage==1 ? (phase==1 ? 24f : 20f) : 18f}
XWln fbn 0 cparasitic c={stage==1 ? (phase==1 ? 24f : 20f) : 18f}

.control
op
let itotal_na = i(vota)*1e9
let vocm_err_mv = ((v(outp)+v(outn))/2 - v(vocm))*1000
echo "itotal_na = $&itotal_na"
echo "vocm_err_mv = $&vocm_err_mv"

* Differential voltage injection
alter vbp acmag=1
alter vbn acmag=1
alter vbn acphase=180
ac dec 20 1 100meg
let gain_lf = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let gain_db = gain_lf[0]
echo "gain_db = $&gain_db"
let tv = -(v(outp)-v(outn))/(v(fbp)-v(fbn))

* Differential current injection
alter vbp acmag=0
alter vbn acmag=0
alter ibp acmag=1
alter ibn acmag=1
alter ibn acphase=180
ac dec 20 1 100meg
let iy = i(vbp) - i(vbn)
let ti = iy/(2 - iy)
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
* Wrap the margin into -180 to 180 degrees, because cph unwraps from the phase at
* 1 Hz, and a loop that starts near -180 degrees there reads a turn high.
let pm_deg = 180 + phc
let pm_deg = pm_deg - 360*floor((pm_deg + 180)/360)
echo "pm_deg = $&pm_deg"
let crossover_khz = fc/1000
echo "crossover_khz = $&crossover_khz"

* Common-mode injection at the reference
alter ibp acmag=0
alter ibn acmag=0
alter vocm acmag=1
ac dec 20 1 100meg
let h = (v(outp) + v(outn))/2/v(vocm)
let tcm = h/(1 - h)
let tcmdb = db(tcm)
let tcmph = 180/pi*cph(tcm)
meas ac fcm when tcmdb=0 fall=1
meas ac phcm find tcmph at=fcm
let cm_pm_deg = 180 + phcm
let cm_pm_deg = cm_pm_deg - 360*floor((cm_pm_deg + 180)/360)
echo "cm_pm_deg = $&cm_pm_deg"
let cm_crossover_khz = fcm/1000
echo "cm_crossover_khz = $&cm_crossover_khz"
rusage time
.endc
.end
