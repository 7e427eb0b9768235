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

* Common mode at the -6 dBFS peak of v1, both signs
alter vtarget dc=0.27
op
let vod_v = v(outp) - v(outn)
let cm_error_mv = ((v(outp)+v(outn))/2 - v(vocm))*1000
let itotal_na = i(vota)*1e9
echo "vod_v = $&vod_v"
echo "cm_error_mv = $&cm_error_mv"
echo "itotal_na = $&itotal_na"
alter vtarget dc=-0.27
op
let cm_error_mv = ((v(outp)+v(outn))/2 - v(vocm))*1000
echo "cm_error_mv = $&cm_error_mv"
rusage time
.endc
.end
