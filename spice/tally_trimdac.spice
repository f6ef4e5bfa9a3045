.subckt tally_trimdac vreset vref t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vtrim sleep sleep_b avdd avss
* sleep switch
xm0 top sleep vreset avdd sg13_lv_pmos w=1u l=0.13u  $ 2 kOhm on, 0.4 % of the ladder and common to every tap
* top segment
xr1 top tap31 avss rppd w=0.5u l=71.34u b=10  $ one serpentine of eleven 71 um bars, 792 um and about 425 kOhm in all
* tap string
xr2 tap31 tap30 avss rppd w=0.5u l=9u  $ 4.8 kOhm unit, 18 squares, 4.84 mV a step at 1 uA
xr3 tap30 tap29 avss rppd w=0.5u l=9u
xr4 tap29 tap28 avss rppd w=0.5u l=9u
xr5 tap28 tap27 avss rppd w=0.5u l=9u
xr6 tap27 tap26 avss rppd w=0.5u l=9u
xr7 tap26 tap25 avss rppd w=0.5u l=9u
xr8 tap25 tap24 avss rppd w=0.5u l=9u
xr9 tap24 tap23 avss rppd w=0.5u l=9u
xr10 tap23 tap22 avss rppd w=0.5u l=9u
xr11 tap22 tap21 avss rppd w=0.5u l=9u
xr12 tap21 tap20 avss rppd w=0.5u l=9u
xr13 tap20 tap19 avss rppd w=0.5u l=9u
xr14 tap19 tap18 avss rppd w=0.5u l=9u
xr15 tap18 tap17 avss rppd w=0.5u l=9u
xr16 tap17 tap16 avss rppd w=0.5u l=9u
xr17 tap16 tap15 avss rppd w=0.5u l=9u
xr18 tap15 tap14 avss rppd w=0.5u l=9u
xr19 tap14 tap13 avss rppd w=0.5u l=9u
xr20 tap13 tap12 avss rppd w=0.5u l=9u
xr21 tap12 tap11 avss rppd w=0.5u l=9u
xr22 tap11 tap10 avss rppd w=0.5u l=9u
xr23 tap10 tap9 avss rppd w=0.5u l=9u
xr24 tap9 tap8 avss rppd w=0.5u l=9u
xr25 tap8 tap7 avss rppd w=0.5u l=9u
xr26 tap7 tap6 avss rppd w=0.5u l=9u
xr27 tap6 tap5 avss rppd w=0.5u l=9u
xr28 tap5 tap4 avss rppd w=0.5u l=9u
xr29 tap4 tap3 avss rppd w=0.5u l=9u
xr30 tap3 tap2 avss rppd w=0.5u l=9u
xr31 tap2 tap1 avss rppd w=0.5u l=9u
xr32 tap1 vref avss rppd w=0.5u l=9u
* switch tree
xn1 vref tb0 n0_0 avss sg13_lv_nmos w=0.5u l=0.13u  $ nmos alone: the highest tap, 0.425 V, leaves 0.65 V of gate drive at 1.08 V
xn2 tap1 t0 n0_0 avss sg13_lv_nmos w=0.5u l=0.13u
xn3 tap2 tb0 n0_1 avss sg13_lv_nmos w=0.5u l=0.13u
xn4 tap3 t0 n0_1 avss sg13_lv_nmos w=0.5u l=0.13u
xn5 tap4 tb0 n0_2 avss sg13_lv_nmos w=0.5u l=0.13u
xn6 tap5 t0 n0_2 avss sg13_lv_nmos w=0.5u l=0.13u
xn7 tap6 tb0 n0_3 avss sg13_lv_nmos w=0.5u l=0.13u
xn8 tap7 t0 n0_3 avss sg13_lv_nmos w=0.5u l=0.13u
xn9 tap8 tb0 n0_4 avss sg13_lv_nmos w=0.5u l=0.13u
xn10 tap9 t0 n0_4 avss sg13_lv_nmos w=0.5u l=0.13u
xn11 tap10 tb0 n0_5 avss sg13_lv_nmos w=0.5u l=0.13u
xn12 tap11 t0 n0_5 avss sg13_lv_nmos w=0.5u l=0.13u
xn13 tap12 tb0 n0_6 avss sg13_lv_nmos w=0.5u l=0.13u
xn14 tap13 t0 n0_6 avss sg13_lv_nmos w=0.5u l=0.13u
xn15 tap14 tb0 n0_7 avss sg13_lv_nmos w=0.5u l=0.13u
xn16 tap15 t0 n0_7 avss sg13_lv_nmos w=0.5u l=0.13u
xn17 tap16 tb0 n0_8 avss sg13_lv_nmos w=0.5u l=0.13u
xn18 tap17 t0 n0_8 avss sg13_lv_nmos w=0.5u l=0.13u
xn19 tap18 tb0 n0_9 avss sg13_lv_nmos w=0.5u l=0.13u
xn20 tap19 t0 n0_9 avss sg13_lv_nmos w=0.5u l=0.13u
xn21 tap20 tb0 n0_10 avss sg13_lv_nmos w=0.5u l=0.13u
xn22 tap21 t0 n0_10 avss sg13_lv_nmos w=0.5u l=0.13u
xn23 tap22 tb0 n0_11 avss sg13_lv_nmos w=0.5u l=0.13u
xn24 tap23 t0 n0_11 avss sg13_lv_nmos w=0.5u l=0.13u
xn25 tap24 tb0 n0_12 avss sg13_lv_nmos w=0.5u l=0.13u
xn26 tap25 t0 n0_12 avss sg13_lv_nmos w=0.5u l=0.13u
xn27 tap26 tb0 n0_13 avss sg13_lv_nmos w=0.5u l=0.13u
xn28 tap27 t0 n0_13 avss sg13_lv_nmos w=0.5u l=0.13u
xn29 tap28 tb0 n0_14 avss sg13_lv_nmos w=0.5u l=0.13u
xn30 tap29 t0 n0_14 avss sg13_lv_nmos w=0.5u l=0.13u
xn31 tap30 tb0 n0_15 avss sg13_lv_nmos w=0.5u l=0.13u
xn32 tap31 t0 n0_15 avss sg13_lv_nmos w=0.5u l=0.13u
xn33 n0_0 tb1 n1_0 avss sg13_lv_nmos w=0.5u l=0.13u
xn34 n0_1 t1 n1_0 avss sg13_lv_nmos w=0.5u l=0.13u
xn35 n0_2 tb1 n1_1 avss sg13_lv_nmos w=0.5u l=0.13u
xn36 n0_3 t1 n1_1 avss sg13_lv_nmos w=0.5u l=0.13u
xn37 n0_4 tb1 n1_2 avss sg13_lv_nmos w=0.5u l=0.13u
xn38 n0_5 t1 n1_2 avss sg13_lv_nmos w=0.5u l=0.13u
xn39 n0_6 tb1 n1_3 avss sg13_lv_nmos w=0.5u l=0.13u
xn40 n0_7 t1 n1_3 avss sg13_lv_nmos w=0.5u l=0.13u
xn41 n0_8 tb1 n1_4 avss sg13_lv_nmos w=0.5u l=0.13u
xn42 n0_9 t1 n1_4 avss sg13_lv_nmos w=0.5u l=0.13u
xn43 n0_10 tb1 n1_5 avss sg13_lv_nmos w=0.5u l=0.13u
xn44 n0_11 t1 n1_5 avss sg13_lv_nmos w=0.5u l=0.13u
xn45 n0_12 tb1 n1_6 avss sg13_lv_nmos w=0.5u l=0.13u
xn46 n0_13 t1 n1_6 avss sg13_lv_nmos w=0.5u l=0.13u
xn47 n0_14 tb1 n1_7 avss sg13_lv_nmos w=0.5u l=0.13u
xn48 n0_15 t1 n1_7 avss sg13_lv_nmos w=0.5u l=0.13u
xn49 n1_0 tb2 n2_0 avss sg13_lv_nmos w=0.5u l=0.13u
xn50 n1_1 t2 n2_0 avss sg13_lv_nmos w=0.5u l=0.13u
xn51 n1_2 tb2 n2_1 avss sg13_lv_nmos w=0.5u l=0.13u
xn52 n1_3 t2 n2_1 avss sg13_lv_nmos w=0.5u l=0.13u
xn53 n1_4 tb2 n2_2 avss sg13_lv_nmos w=0.5u l=0.13u
xn54 n1_5 t2 n2_2 avss sg13_lv_nmos w=0.5u l=0.13u
xn55 n1_6 tb2 n2_3 avss sg13_lv_nmos w=0.5u l=0.13u
xn56 n1_7 t2 n2_3 avss sg13_lv_nmos w=0.5u l=0.13u
xn57 n2_0 tb3 n3_0 avss sg13_lv_nmos w=0.5u l=0.13u
xn58 n2_1 t3 n3_0 avss sg13_lv_nmos w=0.5u l=0.13u
xn59 n2_2 tb3 n3_1 avss sg13_lv_nmos w=0.5u l=0.13u
xn60 n2_3 t3 n3_1 avss sg13_lv_nmos w=0.5u l=0.13u
xn61 n3_0 tb4 vtrim avss sg13_lv_nmos w=0.5u l=0.13u
xn62 n3_1 t4 vtrim avss sg13_lv_nmos w=0.5u l=0.13u
* decoupling
xc1 vtrim avss cap_cmim w=8u l=8u  $ 97 fF holds the tap against comparator kickback
xw1 vtrim avss cparasitic c=2f  $ wire estimate
.ends
