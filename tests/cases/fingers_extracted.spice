* ota, extracted by Magic
.subckt ota vdd vss tail pbias foldp ib
X0 vdd pbias tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X1 tail pbias vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X2 vdd pbias tail vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X3 foldp ib vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.13u pre_layout=0
X4 vdd vdd vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X5 vdd vdd vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
Cw0 tail vss 1.5e-15
.ends ota
