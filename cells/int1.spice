* First integrator with offset trim
.subckt int1 vdd vss inp inn vrefp vrefn vcmi vtrp vtrn vcm t0 t1 t2 t3 t4 t5
+ p1 p1b p2 p2b p1d p1db p2d p2db da dab db dbb ib outp outn

* OTA, P path into its inverting input
Xota vdd vss sumn sump outp outn vcm ib ota

* input and DAC switches on the Cs1 left plates
* 0.3/0.5 devices give under 100 kOhm from 0.4 V to 0.8 V and little charge injection
XNin_p inp p1d lp vss sg13_lv_nmos w=0.3u l=0.5u  ; opens after the right plate
XPin_p inp p1db lp vdd sg13_lv_pmos w=0.3u l=0.5u
XNin_n inn p1d ln vss sg13_lv_nmos w=0.3u l=0.5u
XPin_n inn p1db ln vdd sg13_lv_pmos w=0.3u l=0.5u
XNra_p vrefp da lp vss sg13_lv_nmos w=0.3u l=0.5u  ; y = +1 takes the positive reference
XPra_p vrefp dab lp vdd sg13_lv_pmos w=0.3u l=0.5u
XNra_n vrefn da ln vss sg13_lv_nmos w=0.3u l=0.5u
XPra_n vrefn dab ln vdd sg13_lv_pmos w=0.3u l=0.5u
XNrb_p vrefn db lp vss sg13_lv_nmos w=0.3u l=0.5u
XPrb_p vrefn dbb lp vdd sg13_lv_pmos w=0.3u l=0.5u
XNrb_n vrefp db ln vss sg13_lv_nmos w=0.3u l=0.5u
XPrb_n vrefp dbb ln vdd sg13_lv_pmos w=0.3u l=0.5u

* right-plate switches, off at Vds near zero
XNcm_p vcmi p1 rp vss sg13_lv_nmos w=0.3u l=0.5u
XPcm_p vcmi p1b rp vdd sg13_lv_pmos w=0.3u l=0.5u
XNcm_n vcmi p1 rn vss sg13_lv_nmos w=0.3u l=0.5u
XPcm_n vcmi p1b rn vdd sg13_lv_pmos w=0.3u l=0.5u
XNsm_p rp p2 sump vss sg13_lv_nmos w=0.3u l=0.5u
XPsm_p rp p2b sump vdd sg13_lv_pmos w=0.3u l=0.5u
XNsm_n rn p2 sumn vss sg13_lv_nmos w=0.3u l=0.5u
XPsm_n rn p2b sumn vdd sg13_lv_pmos w=0.3u l=0.5u

* Cs1, four 50 fF units a side, top plates on the right
XCsp0 rp lp cap_cmim w=5.72u l=5.72u
XCsp1 rp lp cap_cmim w=5.72u l=5.72u
XCsp2 rp lp cap_cmim w=5.72u l=5.72u
XCsp3 rp lp cap_cmim w=5.72u l=5.72u
XCsn0 rn ln cap_cmim w=5.72u l=5.72u
XCsn1 rn ln cap_cmim w=5.72u l=5.72u
XCsn2 rn ln cap_cmim w=5.72u l=5.72u
XCsn3 rn ln cap_cmim w=5.72u l=5.72u

* Cf1, sixteen 50 fF units a side
XCfp0 sump outp cap_cmim w=5.72u l=5.72u
XCfp1 sump outp cap_cmim w=5.72u l=5.72u
XCfp2 sump outp cap_cmim w=5.72u l=5.72u
XCfp3 sump outp cap_cmim w=5.72u l=5.72u
XCfp4 sump outp cap_cmim w=5.72u l=5.72u
XCfp5 sump outp cap_cmim w=5.72u l=5.72u
XCfp6 sump outp cap_cmim w=5.72u l=5.72u
XCfp7 sump outp cap_cmim w=5.72u l=5.72u
XCfp8 sump outp cap_cmim w=5.72u l=5.72u
XCfp9 sump outp cap_cmim w=5.72u l=5.72u
XCfp10 sump outp cap_cmim w=5.72u l=5.72u
XCfp11 sump outp cap_cmim w=5.72u l=5.72u
XCfp12 sump outp cap_cmim w=5.72u l=5.72u
XCfp13 sump outp cap_cmim w=5.72u l=5.72u
XCfp14 sump outp cap_cmim w=5.72u l=5.72u
XCfp15 sump outp cap_cmim w=5.72u l=5.72u
XCfn0 sumn outn cap_cmim w=5.72u l=5.72u
XCfn1 sumn outn cap_cmim w=5.72u l=5.72u
XCfn2 sumn outn cap_cmim w=5.72u l=5.72u
XCfn3 sumn outn cap_cmim w=5.72u l=5.72u
XCfn4 sumn outn cap_cmim w=5.72u l=5.72u
XCfn5 sumn outn cap_cmim w=5.72u l=5.72u
XCfn6 sumn outn cap_cmim w=5.72u l=5.72u
XCfn7 sumn outn cap_cmim w=5.72u l=5.72u
XCfn8 sumn outn cap_cmim w=5.72u l=5.72u
XCfn9 sumn outn cap_cmim w=5.72u l=5.72u
XCfn10 sumn outn cap_cmim w=5.72u l=5.72u
XCfn11 sumn outn cap_cmim w=5.72u l=5.72u
XCfn12 sumn outn cap_cmim w=5.72u l=5.72u
XCfn13 sumn outn cap_cmim w=5.72u l=5.72u
XCfn14 sumn outn cap_cmim w=5.72u l=5.72u
XCfn15 sumn outn cap_cmim w=5.72u l=5.72u

* trim coupling and node T reset
XCap rp tp cap_cmim w=3.86u l=3.86u  ; Ca 23 fF keeps the array off the summing node, and sets the extracted step near 0.26 mV
XCan rn tn cap_cmim w=3.86u l=3.86u
XNtr_p vcmi p1 tp vss sg13_lv_nmos w=0.3u l=0.5u
XPtr_p vcmi p1b tp vdd sg13_lv_pmos w=0.3u l=0.5u
XNtr_n vcmi p1 tn vss sg13_lv_nmos w=0.3u l=0.5u
XPtr_n vcmi p1b tn vdd sg13_lv_pmos w=0.3u l=0.5u

* toggling trim nodes, TA low-going and TB high-going into phase 2
* on the delayed phases, so node T is released before its bottom plates move
XNta1_p vtrp p1d tap vss sg13_lv_nmos w=0.3u l=0.5u
XPta1_p vtrp p1db tap vdd sg13_lv_pmos w=0.3u l=0.5u
XNta2_p vtrn p2d tap vss sg13_lv_nmos w=0.3u l=0.5u
XPta2_p vtrn p2db tap vdd sg13_lv_pmos w=0.3u l=0.5u
XNtb1_p vtrn p1d tbp vss sg13_lv_nmos w=0.3u l=0.5u
XPtb1_p vtrn p1db tbp vdd sg13_lv_pmos w=0.3u l=0.5u
XNtb2_p vtrp p2d tbp vss sg13_lv_nmos w=0.3u l=0.5u
XPtb2_p vtrp p2db tbp vdd sg13_lv_pmos w=0.3u l=0.5u
XNta1_n vtrp p1d tan vss sg13_lv_nmos w=0.3u l=0.5u
XPta1_n vtrp p1db tan vdd sg13_lv_pmos w=0.3u l=0.5u
XNta2_n vtrn p2d tan vss sg13_lv_nmos w=0.3u l=0.5u
XPta2_n vtrn p2db tan vdd sg13_lv_pmos w=0.3u l=0.5u
XNtb1_n vtrn p1d tbn vss sg13_lv_nmos w=0.3u l=0.5u
XPtb1_n vtrn p1db tbn vdd sg13_lv_pmos w=0.3u l=0.5u
XNtb2_n vtrp p2d tbn vss sg13_lv_nmos w=0.3u l=0.5u
XPtb2_n vtrp p2db tbn vdd sg13_lv_pmos w=0.3u l=0.5u

* trim bit complements
XNi0 tb0 t0 vss vss sg13_lv_nmos w=0.15u l=1u  ; static, long for low leakage
XPi0 tb0 t0 vdd vdd sg13_lv_pmos w=0.15u l=1u
XNi1 tb1 t1 vss vss sg13_lv_nmos w=0.15u l=1u  ; static, long for low leakage
XPi1 tb1 t1 vdd vdd sg13_lv_pmos w=0.15u l=1u
XNi2 tb2 t2 vss vss sg13_lv_nmos w=0.15u l=1u  ; static, long for low leakage
XPi2 tb2 t2 vdd vdd sg13_lv_pmos w=0.15u l=1u
XNi3 tb3 t3 vss vss sg13_lv_nmos w=0.15u l=1u  ; static, long for low leakage
XPi3 tb3 t3 vdd vdd sg13_lv_pmos w=0.15u l=1u
XNi4 tb4 t4 vss vss sg13_lv_nmos w=0.15u l=1u  ; static, long for low leakage
XPi4 tb4 t4 vdd vdd sg13_lv_pmos w=0.15u l=1u
XNi5 tb5 t5 vss vss sg13_lv_nmos w=0.15u l=1u  ; static, long for low leakage
XPi5 tb5 t5 vdd vdd sg13_lv_pmos w=0.15u l=1u

* trim capacitors, 2^i units of 2.15 fF for bit i and one fixed unit
* a set bit puts its units on TA on the P side and on TB on the N side
XNsa0_p bp0 t0 tap vss sg13_lv_nmos w=0.3u l=0.5u
XPsa0_p bp0 tb0 tap vdd sg13_lv_pmos w=0.3u l=0.5u
XNsb0_p bp0 tb0 tbp vss sg13_lv_nmos w=0.3u l=0.5u
XPsb0_p bp0 t0 tbp vdd sg13_lv_pmos w=0.3u l=0.5u
XNsa0_n bn0 t0 tbn vss sg13_lv_nmos w=0.3u l=0.5u
XPsa0_n bn0 tb0 tbn vdd sg13_lv_pmos w=0.3u l=0.5u
XNsb0_n bn0 tb0 tan vss sg13_lv_nmos w=0.3u l=0.5u
XPsb0_n bn0 t0 tan vdd sg13_lv_pmos w=0.3u l=0.5u
XNsa1_p bp1 t1 tap vss sg13_lv_nmos w=0.3u l=0.5u
XPsa1_p bp1 tb1 tap vdd sg13_lv_pmos w=0.3u l=0.5u
XNsb1_p bp1 tb1 tbp vss sg13_lv_nmos w=0.3u l=0.5u
XPsb1_p bp1 t1 tbp vdd sg13_lv_pmos w=0.3u l=0.5u
XNsa1_n bn1 t1 tbn vss sg13_lv_nmos w=0.3u l=0.5u
XPsa1_n bn1 tb1 tbn vdd sg13_lv_pmos w=0.3u l=0.5u
XNsb1_n bn1 tb1 tan vss sg13_lv_nmos w=0.3u l=0.5u
XPsb1_n bn1 t1 tan vdd sg13_lv_pmos w=0.3u l=0.5u
XNsa2_p bp2 t2 tap vss sg13_lv_nmos w=0.3u l=0.5u
XPsa2_p bp2 tb2 tap vdd sg13_lv_pmos w=0.3u l=0.5u
XNsb2_p bp2 tb2 tbp vss sg13_lv_nmos w=0.3u l=0.5u
XPsb2_p bp2 t2 tbp vdd sg13_lv_pmos w=0.3u l=0.5u
XNsa2_n bn2 t2 tbn vss sg13_lv_nmos w=0.3u l=0.5u
XPsa2_n bn2 tb2 tbn vdd sg13_lv_pmos w=0.3u l=0.5u
XNsb2_n bn2 tb2 tan vss sg13_lv_nmos w=0.3u l=0.5u
XPsb2_n bn2 t2 tan vdd sg13_lv_pmos w=0.3u l=0.5u
XNsa3_p bp3 t3 tap vss sg13_lv_nmos w=0.3u l=0.5u
XPsa3_p bp3 tb3 tap vdd sg13_lv_pmos w=0.3u l=0.5u
XNsb3_p bp3 tb3 tbp vss sg13_lv_nmos w=0.3u l=0.5u
XPsb3_p bp3 t3 tbp vdd sg13_lv_pmos w=0.3u l=0.5u
XNsa3_n bn3 t3 tbn vss sg13_lv_nmos w=0.3u l=0.5u
XPsa3_n bn3 tb3 tbn vdd sg13_lv_pmos w=0.3u l=0.5u
XNsb3_n bn3 tb3 tan vss sg13_lv_nmos w=0.3u l=0.5u
XPsb3_n bn3 t3 tan vdd sg13_lv_pmos w=0.3u l=0.5u
XNsa4_p bp4 t4 tap vss sg13_lv_nmos w=0.3u l=0.5u
XPsa4_p bp4 tb4 tap vdd sg13_lv_pmos w=0.3u l=0.5u
XNsb4_p bp4 tb4 tbp vss sg13_lv_nmos w=0.3u l=0.5u
XPsb4_p bp4 t4 tbp vdd sg13_lv_pmos w=0.3u l=0.5u
XNsa4_n bn4 t4 tbn vss sg13_lv_nmos w=0.3u l=0.5u
XPsa4_n bn4 tb4 tbn vdd sg13_lv_pmos w=0.3u l=0.5u
XNsb4_n bn4 tb4 tan vss sg13_lv_nmos w=0.3u l=0.5u
XPsb4_n bn4 t4 tan vdd sg13_lv_pmos w=0.3u l=0.5u
XNsa5_p bp5 t5 tap vss sg13_lv_nmos w=0.3u l=0.5u
XPsa5_p bp5 tb5 tap vdd sg13_lv_pmos w=0.3u l=0.5u
XNsb5_p bp5 tb5 tbp vss sg13_lv_nmos w=0.3u l=0.5u
XPsb5_p bp5 t5 tbp vdd sg13_lv_pmos w=0.3u l=0.5u
XNsa5_n bn5 t5 tbn vss sg13_lv_nmos w=0.3u l=0.5u
XPsa5_n bn5 tb5 tbn vdd sg13_lv_pmos w=0.3u l=0.5u
XNsb5_n bn5 tb5 tan vss sg13_lv_nmos w=0.3u l=0.5u
XPsb5_n bn5 t5 tan vdd sg13_lv_pmos w=0.3u l=0.5u
XCtp0_0 tp bp0 cap_cmim w=1.14u l=1.15u
XCtp1_0 tp bp1 cap_cmim w=1.14u l=1.15u
XCtp1_1 tp bp1 cap_cmim w=1.14u l=1.15u
XCtp2_0 tp bp2 cap_cmim w=1.14u l=1.15u
XCtp2_1 tp bp2 cap_cmim w=1.14u l=1.15u
XCtp2_2 tp bp2 cap_cmim w=1.14u l=1.15u
XCtp2_3 tp bp2 cap_cmim w=1.14u l=1.15u
XCtp3_0 tp bp3 cap_cmim w=1.14u l=1.15u
XCtp3_1 tp bp3 cap_cmim w=1.14u l=1.15u
XCtp3_2 tp bp3 cap_cmim w=1.14u l=1.15u
XCtp3_3 tp bp3 cap_cmim w=1.14u l=1.15u
XCtp3_4 tp bp3 cap_cmim w=1.14u l=1.15u
XCtp3_5 tp bp3 cap_cmim w=1.14u l=1.15u
XCtp3_6 tp bp3 cap_cmim w=1.14u l=1.15u
XCtp3_7 tp bp3 cap_cmim w=1.14u l=1.15u
XCtp4_0 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp4_1 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp4_2 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp4_3 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp4_4 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp4_5 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp4_6 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp4_7 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp4_8 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp4_9 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp4_10 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp4_11 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp4_12 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp4_13 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp4_14 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp4_15 tp bp4 cap_cmim w=1.14u l=1.15u
XCtp5_0 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_1 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_2 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_3 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_4 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_5 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_6 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_7 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_8 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_9 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_10 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_11 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_12 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_13 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_14 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_15 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_16 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_17 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_18 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_19 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_20 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_21 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_22 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_23 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_24 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_25 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_26 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_27 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_28 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_29 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_30 tp bp5 cap_cmim w=1.14u l=1.15u
XCtp5_31 tp bp5 cap_cmim w=1.14u l=1.15u
XCtn0_0 tn bn0 cap_cmim w=1.14u l=1.15u
XCtn1_0 tn bn1 cap_cmim w=1.14u l=1.15u
XCtn1_1 tn bn1 cap_cmim w=1.14u l=1.15u
XCtn2_0 tn bn2 cap_cmim w=1.14u l=1.15u
XCtn2_1 tn bn2 cap_cmim w=1.14u l=1.15u
XCtn2_2 tn bn2 cap_cmim w=1.14u l=1.15u
XCtn2_3 tn bn2 cap_cmim w=1.14u l=1.15u
XCtn3_0 tn bn3 cap_cmim w=1.14u l=1.15u
XCtn3_1 tn bn3 cap_cmim w=1.14u l=1.15u
XCtn3_2 tn bn3 cap_cmim w=1.14u l=1.15u
XCtn3_3 tn bn3 cap_cmim w=1.14u l=1.15u
XCtn3_4 tn bn3 cap_cmim w=1.14u l=1.15u
XCtn3_5 tn bn3 cap_cmim w=1.14u l=1.15u
XCtn3_6 tn bn3 cap_cmim w=1.14u l=1.15u
XCtn3_7 tn bn3 cap_cmim w=1.14u l=1.15u
XCtn4_0 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn4_1 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn4_2 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn4_3 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn4_4 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn4_5 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn4_6 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn4_7 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn4_8 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn4_9 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn4_10 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn4_11 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn4_12 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn4_13 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn4_14 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn4_15 tn bn4 cap_cmim w=1.14u l=1.15u
XCtn5_0 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_1 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_2 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_3 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_4 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_5 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_6 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_7 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_8 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_9 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_10 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_11 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_12 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_13 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_14 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_15 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_16 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_17 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_18 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_19 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_20 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_21 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_22 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_23 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_24 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_25 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_26 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_27 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_28 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_29 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_30 tn bn5 cap_cmim w=1.14u l=1.15u
XCtn5_31 tn bn5 cap_cmim w=1.14u l=1.15u
XCtpf tp tbp cap_cmim w=1.14u l=1.15u  ; fixed unit sets zero at code 32
XCtnf tn tan cap_cmim w=1.14u l=1.15u

.ends int1
