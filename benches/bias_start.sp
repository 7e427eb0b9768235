bias_start: bias start-up, brown-out restart and supply current

* supply ramp and brown-out times
.param ramp_s=1e-3 brownout_v=0.3
.param t_iref={ramp_s+1e-3}
.param t_drop={t_iref+10e-6}
.param t_back={t_drop+1e-6+1e-3+1e-6}
.param t_rest={t_back+1e-3}

* supply through 10 Ohm
Vsup vsrc 0 PWL(0 0 {ramp_s} {vdd} {t_drop} {vdd} {t_drop+1e-6} {brownout_v} {t_drop+1e-6+1e-3} {brownout_v} {t_back} {vdd})
Rsup vsrc vddb 10
Vmeas vddb vdd 0

* bias under test
Xdut vdd 0 ib1 ib2 bias

* OTA input diodes as loads
Vib1 ib1 l1 0
Vib2 ib2 l2 0
XL1 l1 l1 0 0 sg13_lv_nmos w=1.2u l=10u
XL2 l2 l2 0 0 sg13_lv_nmos w=1.2u l=10u

* core alone, same loads, on vdd from t = 0
Vref vddr 0 {vdd}
Xref vddr 0 rb1 rb2 rpg rng bias_core
Vrb1 rb1 rl1 0
Vrb2 rb2 rl2 0
XRL1 rl1 rl1 0 0 sg13_lv_nmos w=1.2u l=10u
XRL2 rl2 rl2 0 0 sg13_lv_nmos w=1.2u l=10u

* start the reference core by .ic
* These values lie inside the running state's basin at every corner, and it settles in a few
* microseconds.
.ic v(rpg)={vdd-0.25} v(rng)=0.17

* probe the start-up's pull device
* XMI runs from pg to ng, so its drain current is all that the start-up injects into the core.
* The probe uses the device names of the schematic in cells/bias.spice.
.save all @n.xdut.xsu.xmi.nsg13_lv_nmos[ids]

* run with adaptive steps
* The print step, and so the largest step, scales with ramp_s, so the 1 s ramp stays near a
* thousand steps. The PWL corners are breakpoints.
.tran {ramp_s/200+5e-6} {t_rest+10e-6}

* read the figures
.meas tran iref_na find par('i(Vib1)*1e9') at={t_iref}
.meas tran restart_na find par('i(Vib1)*1e9') at={t_rest}
* ib1 at the end of the dip, before the supply returns
.meas tran dip_na find par('i(Vib1)*1e9') at={t_back-1e-6}
.meas tran bias_na find par('i(Vmeas)*1e9') at={t_iref}
.meas tran core_ib1_na find par('i(Vrb1)*1e9') at={t_iref}
.meas tran core_supply_na find par('-i(Vref)*1e9') at={t_iref}
.meas tran inject_a find @n.xdut.xsu.xmi.nsg13_lv_nmos[ids] at={t_iref}
.meas tran startup_share param='inject_a*1e9/iref_na'
.meas tran ib1_error param='(iref_na-core_ib1_na)/core_ib1_na*100'
.meas tran startup_na param='bias_na-core_supply_na'
.end
