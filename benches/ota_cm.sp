* OTA output common mode at the signal peak
.param stage=1

* Supplies and references
Vdd vdd 0 {vdd}
Vota vdd vddota 0
Vcmi vcmi 0 0.45
Vocm vocm 0 0.6

* Bias cell, one output to the OTA and the other to its own diode
.include $ROOT/benches/stage_bias.spice
Xsb vdd ib stage_bias stage={stage}

Xdut vddota 0 inp inn outp outn vocm ib ota

* Differential output held at the target by the input
* The bench drives the inputs about vcmi from the output error, so the OTA's own
* gain sets the input difference to well under a millivolt, as in the integrator.
Vtarget target 0 0.27
Bholdp inp vcmi v = 20*(v(target) - (v(outp) - v(outn)))
Bholdn inn vcmi v = -20*(v(target) - (v(outp) - v(outn)))

.control
* Common mode at rest
alter vtarget dc=0
op
let cm_rest_mv = ((v(outp)+v(outn))/2 - v(vocm))*1000
echo "cm_rest_mv = $&cm_rest_mv"

* Common mode and incremental gain at the -6 dBFS peak of v1, both signs
* The held point is reached by a sweep from zero, because an operating point taken
* straight at 0.27 V found a second solution of the OTA at the slow corner and took
* minutes on the extraction. The gain is the loop-open DC gain, the change of output
* over the change of input across 10 mV of output about the held point (within
* 0.05 dB of an AC run where both converge).
* points 53, 54 and 55 of each sweep are 0.265 V, 0.27 V and 0.275 V
dc vtarget 0 0.28 0.005
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let cm = ((v(outp) + v(outn))/2 - v(vocm))*1000
let supply = i(vota)*1e9
let vod_v = vod[54]
let cm_error_mv = cm[54]
let itotal_na = supply[54]
echo "vod_v = $&vod_v"
echo "cm_error_mv = $&cm_error_mv"
echo "itotal_na = $&itotal_na"
let gain_swing_db = db((vod[55] - vod[53])/(vid[55] - vid[53]))
echo "gain_swing_db = $&gain_swing_db"
dc vtarget 0 -0.28 -0.005
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let cm = ((v(outp) + v(outn))/2 - v(vocm))*1000
let cm_error_mv = cm[54]
echo "cm_error_mv = $&cm_error_mv"
let gain_swing_db = db((vod[55] - vod[53])/(vid[55] - vid[53]))
echo "gain_swing_db = $&gain_swing_db"
rusage time
.endc
.end
