* Second integrator
.subckt int2 vdd vss inp inn vrefp vrefn vcmi vcm p1 p1b p2 p2b p1d p1db p2d p2db
+ da dab db dbb ib outp outn

* OTA, P path into its inverting input
Xota vdd vss sumn sump outp outn vcm ib ota

* signal sampling on Cs2 left plates
XNin_p inp p1d lp vss sg13_lv_nmos w=0.3u l=0.5u  ; samples int1 in phase 1
XPin_p inp p1db lp vdd sg13_lv_pmos w=0.3u l=0.5u
XNin_n inn p1d ln vss sg13_lv_nmos w=0.3u l=0.5u
XPin_n inn p1db ln vdd sg13_lv_pmos w=0.3u l=0.5u
XNcm_p vcm p2d lp vss sg13_lv_nmos w=0.3u l=0.5u
XPcm_p vcm p2db lp vdd sg13_lv_pmos w=0.3u l=0.5u
XNcm_n vcm p2d ln vss sg13_lv_nmos w=0.3u l=0.5u
XPcm_n vcm p2db ln vdd sg13_lv_pmos w=0.3u l=0.5u

* DAC on Cd2 left plates
XNdc_p vcm p1d dp vss sg13_lv_nmos w=0.3u l=0.5u
XPdc_p vcm p1db dp vdd sg13_lv_pmos w=0.3u l=0.5u
XNdc_n vcm p1d dn vss sg13_lv_nmos w=0.3u l=0.5u
XPdc_n vcm p1db dn vdd sg13_lv_pmos w=0.3u l=0.5u
XNra_p vrefp da dp vss sg13_lv_nmos w=0.3u l=0.5u
XPra_p vrefp dab dp vdd sg13_lv_pmos w=0.3u l=0.5u
XNra_n vrefn da dn vss sg13_lv_nmos w=0.3u l=0.5u
XPra_n vrefn dab dn vdd sg13_lv_pmos w=0.3u l=0.5u
XNrb_p vrefn db dp vss sg13_lv_nmos w=0.3u l=0.5u
XPrb_p vrefn dbb dp vdd sg13_lv_pmos w=0.3u l=0.5u
XNrb_n vrefp db dn vss sg13_lv_nmos w=0.3u l=0.5u
XPrb_n vrefp dbb dn vdd sg13_lv_pmos w=0.3u l=0.5u

* right-plate switches, shared by Cs2 and Cd2
XNci_p vcmi p1 rp vss sg13_lv_nmos w=0.3u l=0.5u
XPci_p vcmi p1b rp vdd sg13_lv_pmos w=0.3u l=0.5u
XNci_n vcmi p1 rn vss sg13_lv_nmos w=0.3u l=0.5u
XPci_n vcmi p1b rn vdd sg13_lv_pmos w=0.3u l=0.5u
XNsm_p rp p2 sump vss sg13_lv_nmos w=0.3u l=0.5u
XPsm_p rp p2b sump vdd sg13_lv_pmos w=0.3u l=0.5u
XNsm_n rn p2 sumn vss sg13_lv_nmos w=0.3u l=0.5u
XPsm_n rn p2b sumn vdd sg13_lv_pmos w=0.3u l=0.5u

* Cs2, four 50 fF units a side
XCsp0 rp lp cap_cmim w=5.72u l=5.72u
XCsp1 rp lp cap_cmim w=5.72u l=5.72u
XCsp2 rp lp cap_cmim w=5.72u l=5.72u
XCsp3 rp lp cap_cmim w=5.72u l=5.72u
XCsn0 rn ln cap_cmim w=5.72u l=5.72u
XCsn1 rn ln cap_cmim w=5.72u l=5.72u
XCsn2 rn ln cap_cmim w=5.72u l=5.72u
XCsn3 rn ln cap_cmim w=5.72u l=5.72u

* Cd2, two 50 fF units a side
XCdp0 rp dp cap_cmim w=5.72u l=5.72u
XCdp1 rp dp cap_cmim w=5.72u l=5.72u
XCdn0 rn dn cap_cmim w=5.72u l=5.72u
XCdn1 rn dn cap_cmim w=5.72u l=5.72u

* Cf2, eight 50 fF units a side
XCfp0 sump outp cap_cmim w=5.72u l=5.72u
XCfp1 sump outp cap_cmim w=5.72u l=5.72u
XCfp2 sump outp cap_cmim w=5.72u l=5.72u
XCfp3 sump outp cap_cmim w=5.72u l=5.72u
XCfp4 sump outp cap_cmim w=5.72u l=5.72u
XCfp5 sump outp cap_cmim w=5.72u l=5.72u
XCfp6 sump outp cap_cmim w=5.72u l=5.72u
XCfp7 sump outp cap_cmim w=5.72u l=5.72u
XCfn0 sumn outn cap_cmim w=5.72u l=5.72u
XCfn1 sumn outn cap_cmim w=5.72u l=5.72u
XCfn2 sumn outn cap_cmim w=5.72u l=5.72u
XCfn3 sumn outn cap_cmim w=5.72u l=5.72u
XCfn4 sumn outn cap_cmim w=5.72u l=5.72u
XCfn5 sumn outn cap_cmim w=5.72u l=5.72u
XCfn6 sumn outn cap_cmim w=5.72u l=5.72u
XCfn7 sumn outn cap_cmim w=5.72u l=5.72u

* estimated wire loads
Xw_sump sump vss cparasitic c=5f
Xw_sumn sumn vss cparasitic c=5f
Xw_rp rp vss cparasitic c=4f
Xw_rn rn vss cparasitic c=4f
Xw_lp lp vss cparasitic c=4f
Xw_ln ln vss cparasitic c=4f
Xw_dp dp vss cparasitic c=4f
Xw_dn dn vss cparasitic c=4f
Xw_outp outp vss cparasitic c=10f
Xw_outn outn vss cparasitic c=10f
.ends int2
