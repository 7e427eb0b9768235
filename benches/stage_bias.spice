* OTA bias from the bias cell

* Feed ib1 or ib2 to the OTA and the other output to a diode of its own, as the
* integrators load them.
.subckt stage_bias vdd ib stage=1
Xbias vdd 0 ib1 ib2 bias
R1ota ib1 ib {stage==1 ? 1 : 1e15}
R1own ib1 ib1d {stage==1 ? 1e15 : 1}
R2ota ib2 ib {stage==2 ? 1 : 1e15}
R2own ib2 ib2d {stage==2 ? 1e15 : 1}
XMD1 ib1d ib1d 0 0 sg13_lv_nmos w=1.2u l=10u ng=1
XMD2 ib2d ib2d 0 0 sg13_lv_nmos w=1.2u l=10u ng=1
.ends stage_bias
