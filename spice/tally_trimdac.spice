.subckt tally_trimdac vreset vref t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vtrim sleep sleep_b avdd avss
* sleep switch
xm0 top sleep vreset avdd sg13_lv_pmos w=1u l=0.13u  $ 2 kOhm on, 0.4 % of the ladder and common to every tap
* top segment
xr1 top s1 avss rppd w=0.5u l=72u  $ eight units in one bar, 425 kOhm in all
xr2 s1 s2 avss rppd w=0.5u l=72u
xr3 s2 s3 avss rppd w=0.5u l=72u
xr4 s3 s4 avss rppd w=0.5u l=72u
xr5 s4 s5 avss rppd w=0.5u l=72u
xr6 s5 s6 avss rppd w=0.5u l=72u
xr7 s6 s7 avss rppd w=0.5u l=72u
xr8 s7 s8 avss rppd w=0.5u l=72u
xr9 s8 s9 avss rppd w=0.5u l=72u
xr10 s9 s10 avss rppd w=0.5u l=72u
xr11 s10 tap31 avss rppd w=0.5u l=72u
* tap string
xr12 tap31 tap30 avss rppd w=0.5u l=9u  $ 4.8 kOhm unit, 18 squares, 4.84 mV a step at 1 uA
xr13 tap30 tap29 avss rppd w=0.5u l=9u
xr14 tap29 tap28 avss rppd w=0.5u l=9u
xr15 tap28 tap27 avss rppd w=0.5u l=9u
xr16 tap27 tap26 avss rppd w=0.5u l=9u
xr17 tap26 tap25 avss rppd w=0.5u l=9u
xr18 tap25 tap24 avss rppd w=0.5u l=9u
xr19 tap24 tap23 avss rppd w=0.5u l=9u
xr20 tap23 tap22 avss rppd w=0.5u l=9u
xr21 tap22 tap21 avss rppd w=0.5u l=9u
xr22 tap21 tap20 avss rppd w=0.5u l=9u
xr23 tap20 tap19 avss rppd w=0.5u l=9u
xr24 tap19 tap18 avss rppd w=0.5u l=9u
xr25 tap18 tap17 avss rppd w=0.5u l=9u
xr26 tap17 tap16 avss rppd w=0.5u l=9u
xr27 tap16 tap15 avss rppd w=0.5u l=9u
xr28 tap15 tap14 avss rppd w=0.5u l=9u
xr29 tap14 tap13 avss rppd w=0.5u l=9u
xr30 tap13 tap12 avss rppd w=0.5u l=9u
xr31 tap12 tap11 avss rppd w=0.5u l=9u
xr32 tap11 tap10 avss rppd w=0.5u l=9u
xr33 tap10 tap9 avss rppd w=0.5u l=9u
xr34 tap9 tap8 avss rppd w=0.5u l=9u
xr35 tap8 tap7 avss rppd w=0.5u l=9u
xr36 tap7 tap6 avss rppd w=0.5u l=9u
xr37 tap6 tap5 avss rppd w=0.5u l=9u
xr38 tap5 tap4 avss rppd w=0.5u l=9u
xr39 tap4 tap3 avss rppd w=0.5u l=9u
xr40 tap3 tap2 avss rppd w=0.5u l=9u
xr41 tap2 tap1 avss rppd w=0.5u l=9u
xr42 tap1 vref avss rppd w=0.5u l=9u
* switch tree
xn1 vref tb0 n0_0 avss sg13_lv_nmos w=0.5u l=0.13u  $ the nmos alone cannot pass a 0.6 V tap at slow_cold with a 1.08 V gate
xp1 vref t0 n0_0 avdd sg13_lv_pmos w=0.5u l=0.13u  $ so each switch is a transmission gate on the complement line
xn2 tap1 t0 n0_0 avss sg13_lv_nmos w=0.5u l=0.13u
xp2 tap1 tb0 n0_0 avdd sg13_lv_pmos w=0.5u l=0.13u
xn3 tap2 tb0 n0_1 avss sg13_lv_nmos w=0.5u l=0.13u
xp3 tap2 t0 n0_1 avdd sg13_lv_pmos w=0.5u l=0.13u
xn4 tap3 t0 n0_1 avss sg13_lv_nmos w=0.5u l=0.13u
xp4 tap3 tb0 n0_1 avdd sg13_lv_pmos w=0.5u l=0.13u
xn5 tap4 tb0 n0_2 avss sg13_lv_nmos w=0.5u l=0.13u
xp5 tap4 t0 n0_2 avdd sg13_lv_pmos w=0.5u l=0.13u
xn6 tap5 t0 n0_2 avss sg13_lv_nmos w=0.5u l=0.13u
xp6 tap5 tb0 n0_2 avdd sg13_lv_pmos w=0.5u l=0.13u
xn7 tap6 tb0 n0_3 avss sg13_lv_nmos w=0.5u l=0.13u
xp7 tap6 t0 n0_3 avdd sg13_lv_pmos w=0.5u l=0.13u
xn8 tap7 t0 n0_3 avss sg13_lv_nmos w=0.5u l=0.13u
xp8 tap7 tb0 n0_3 avdd sg13_lv_pmos w=0.5u l=0.13u
xn9 tap8 tb0 n0_4 avss sg13_lv_nmos w=0.5u l=0.13u
xp9 tap8 t0 n0_4 avdd sg13_lv_pmos w=0.5u l=0.13u
xn10 tap9 t0 n0_4 avss sg13_lv_nmos w=0.5u l=0.13u
xp10 tap9 tb0 n0_4 avdd sg13_lv_pmos w=0.5u l=0.13u
xn11 tap10 tb0 n0_5 avss sg13_lv_nmos w=0.5u l=0.13u
xp11 tap10 t0 n0_5 avdd sg13_lv_pmos w=0.5u l=0.13u
xn12 tap11 t0 n0_5 avss sg13_lv_nmos w=0.5u l=0.13u
xp12 tap11 tb0 n0_5 avdd sg13_lv_pmos w=0.5u l=0.13u
xn13 tap12 tb0 n0_6 avss sg13_lv_nmos w=0.5u l=0.13u
xp13 tap12 t0 n0_6 avdd sg13_lv_pmos w=0.5u l=0.13u
xn14 tap13 t0 n0_6 avss sg13_lv_nmos w=0.5u l=0.13u
xp14 tap13 tb0 n0_6 avdd sg13_lv_pmos w=0.5u l=0.13u
xn15 tap14 tb0 n0_7 avss sg13_lv_nmos w=0.5u l=0.13u
xp15 tap14 t0 n0_7 avdd sg13_lv_pmos w=0.5u l=0.13u
xn16 tap15 t0 n0_7 avss sg13_lv_nmos w=0.5u l=0.13u
xp16 tap15 tb0 n0_7 avdd sg13_lv_pmos w=0.5u l=0.13u
xn17 tap16 tb0 n0_8 avss sg13_lv_nmos w=0.5u l=0.13u
xp17 tap16 t0 n0_8 avdd sg13_lv_pmos w=0.5u l=0.13u
xn18 tap17 t0 n0_8 avss sg13_lv_nmos w=0.5u l=0.13u
xp18 tap17 tb0 n0_8 avdd sg13_lv_pmos w=0.5u l=0.13u
xn19 tap18 tb0 n0_9 avss sg13_lv_nmos w=0.5u l=0.13u
xp19 tap18 t0 n0_9 avdd sg13_lv_pmos w=0.5u l=0.13u
xn20 tap19 t0 n0_9 avss sg13_lv_nmos w=0.5u l=0.13u
xp20 tap19 tb0 n0_9 avdd sg13_lv_pmos w=0.5u l=0.13u
xn21 tap20 tb0 n0_10 avss sg13_lv_nmos w=0.5u l=0.13u
xp21 tap20 t0 n0_10 avdd sg13_lv_pmos w=0.5u l=0.13u
xn22 tap21 t0 n0_10 avss sg13_lv_nmos w=0.5u l=0.13u
xp22 tap21 tb0 n0_10 avdd sg13_lv_pmos w=0.5u l=0.13u
xn23 tap22 tb0 n0_11 avss sg13_lv_nmos w=0.5u l=0.13u
xp23 tap22 t0 n0_11 avdd sg13_lv_pmos w=0.5u l=0.13u
xn24 tap23 t0 n0_11 avss sg13_lv_nmos w=0.5u l=0.13u
xp24 tap23 tb0 n0_11 avdd sg13_lv_pmos w=0.5u l=0.13u
xn25 tap24 tb0 n0_12 avss sg13_lv_nmos w=0.5u l=0.13u
xp25 tap24 t0 n0_12 avdd sg13_lv_pmos w=0.5u l=0.13u
xn26 tap25 t0 n0_12 avss sg13_lv_nmos w=0.5u l=0.13u
xp26 tap25 tb0 n0_12 avdd sg13_lv_pmos w=0.5u l=0.13u
xn27 tap26 tb0 n0_13 avss sg13_lv_nmos w=0.5u l=0.13u
xp27 tap26 t0 n0_13 avdd sg13_lv_pmos w=0.5u l=0.13u
xn28 tap27 t0 n0_13 avss sg13_lv_nmos w=0.5u l=0.13u
xp28 tap27 tb0 n0_13 avdd sg13_lv_pmos w=0.5u l=0.13u
xn29 tap28 tb0 n0_14 avss sg13_lv_nmos w=0.5u l=0.13u
xp29 tap28 t0 n0_14 avdd sg13_lv_pmos w=0.5u l=0.13u
xn30 tap29 t0 n0_14 avss sg13_lv_nmos w=0.5u l=0.13u
xp30 tap29 tb0 n0_14 avdd sg13_lv_pmos w=0.5u l=0.13u
xn31 tap30 tb0 n0_15 avss sg13_lv_nmos w=0.5u l=0.13u
xp31 tap30 t0 n0_15 avdd sg13_lv_pmos w=0.5u l=0.13u
xn32 tap31 t0 n0_15 avss sg13_lv_nmos w=0.5u l=0.13u
xp32 tap31 tb0 n0_15 avdd sg13_lv_pmos w=0.5u l=0.13u
xn33 n0_0 tb1 n1_0 avss sg13_lv_nmos w=0.5u l=0.13u
xp33 n0_0 t1 n1_0 avdd sg13_lv_pmos w=0.5u l=0.13u
xn34 n0_1 t1 n1_0 avss sg13_lv_nmos w=0.5u l=0.13u
xp34 n0_1 tb1 n1_0 avdd sg13_lv_pmos w=0.5u l=0.13u
xn35 n0_2 tb1 n1_1 avss sg13_lv_nmos w=0.5u l=0.13u
xp35 n0_2 t1 n1_1 avdd sg13_lv_pmos w=0.5u l=0.13u
xn36 n0_3 t1 n1_1 avss sg13_lv_nmos w=0.5u l=0.13u
xp36 n0_3 tb1 n1_1 avdd sg13_lv_pmos w=0.5u l=0.13u
xn37 n0_4 tb1 n1_2 avss sg13_lv_nmos w=0.5u l=0.13u
xp37 n0_4 t1 n1_2 avdd sg13_lv_pmos w=0.5u l=0.13u
xn38 n0_5 t1 n1_2 avss sg13_lv_nmos w=0.5u l=0.13u
xp38 n0_5 tb1 n1_2 avdd sg13_lv_pmos w=0.5u l=0.13u
xn39 n0_6 tb1 n1_3 avss sg13_lv_nmos w=0.5u l=0.13u
xp39 n0_6 t1 n1_3 avdd sg13_lv_pmos w=0.5u l=0.13u
xn40 n0_7 t1 n1_3 avss sg13_lv_nmos w=0.5u l=0.13u
xp40 n0_7 tb1 n1_3 avdd sg13_lv_pmos w=0.5u l=0.13u
xn41 n0_8 tb1 n1_4 avss sg13_lv_nmos w=0.5u l=0.13u
xp41 n0_8 t1 n1_4 avdd sg13_lv_pmos w=0.5u l=0.13u
xn42 n0_9 t1 n1_4 avss sg13_lv_nmos w=0.5u l=0.13u
xp42 n0_9 tb1 n1_4 avdd sg13_lv_pmos w=0.5u l=0.13u
xn43 n0_10 tb1 n1_5 avss sg13_lv_nmos w=0.5u l=0.13u
xp43 n0_10 t1 n1_5 avdd sg13_lv_pmos w=0.5u l=0.13u
xn44 n0_11 t1 n1_5 avss sg13_lv_nmos w=0.5u l=0.13u
xp44 n0_11 tb1 n1_5 avdd sg13_lv_pmos w=0.5u l=0.13u
xn45 n0_12 tb1 n1_6 avss sg13_lv_nmos w=0.5u l=0.13u
xp45 n0_12 t1 n1_6 avdd sg13_lv_pmos w=0.5u l=0.13u
xn46 n0_13 t1 n1_6 avss sg13_lv_nmos w=0.5u l=0.13u
xp46 n0_13 tb1 n1_6 avdd sg13_lv_pmos w=0.5u l=0.13u
xn47 n0_14 tb1 n1_7 avss sg13_lv_nmos w=0.5u l=0.13u
xp47 n0_14 t1 n1_7 avdd sg13_lv_pmos w=0.5u l=0.13u
xn48 n0_15 t1 n1_7 avss sg13_lv_nmos w=0.5u l=0.13u
xp48 n0_15 tb1 n1_7 avdd sg13_lv_pmos w=0.5u l=0.13u
xn49 n1_0 tb2 n2_0 avss sg13_lv_nmos w=0.5u l=0.13u
xp49 n1_0 t2 n2_0 avdd sg13_lv_pmos w=0.5u l=0.13u
xn50 n1_1 t2 n2_0 avss sg13_lv_nmos w=0.5u l=0.13u
xp50 n1_1 tb2 n2_0 avdd sg13_lv_pmos w=0.5u l=0.13u
xn51 n1_2 tb2 n2_1 avss sg13_lv_nmos w=0.5u l=0.13u
xp51 n1_2 t2 n2_1 avdd sg13_lv_pmos w=0.5u l=0.13u
xn52 n1_3 t2 n2_1 avss sg13_lv_nmos w=0.5u l=0.13u
xp52 n1_3 tb2 n2_1 avdd sg13_lv_pmos w=0.5u l=0.13u
xn53 n1_4 tb2 n2_2 avss sg13_lv_nmos w=0.5u l=0.13u
xp53 n1_4 t2 n2_2 avdd sg13_lv_pmos w=0.5u l=0.13u
xn54 n1_5 t2 n2_2 avss sg13_lv_nmos w=0.5u l=0.13u
xp54 n1_5 tb2 n2_2 avdd sg13_lv_pmos w=0.5u l=0.13u
xn55 n1_6 tb2 n2_3 avss sg13_lv_nmos w=0.5u l=0.13u
xp55 n1_6 t2 n2_3 avdd sg13_lv_pmos w=0.5u l=0.13u
xn56 n1_7 t2 n2_3 avss sg13_lv_nmos w=0.5u l=0.13u
xp56 n1_7 tb2 n2_3 avdd sg13_lv_pmos w=0.5u l=0.13u
xn57 n2_0 tb3 n3_0 avss sg13_lv_nmos w=0.5u l=0.13u
xp57 n2_0 t3 n3_0 avdd sg13_lv_pmos w=0.5u l=0.13u
xn58 n2_1 t3 n3_0 avss sg13_lv_nmos w=0.5u l=0.13u
xp58 n2_1 tb3 n3_0 avdd sg13_lv_pmos w=0.5u l=0.13u
xn59 n2_2 tb3 n3_1 avss sg13_lv_nmos w=0.5u l=0.13u
xp59 n2_2 t3 n3_1 avdd sg13_lv_pmos w=0.5u l=0.13u
xn60 n2_3 t3 n3_1 avss sg13_lv_nmos w=0.5u l=0.13u
xp60 n2_3 tb3 n3_1 avdd sg13_lv_pmos w=0.5u l=0.13u
xn61 n3_0 tb4 vtrim avss sg13_lv_nmos w=0.5u l=0.13u
xp61 n3_0 t4 vtrim avdd sg13_lv_pmos w=0.5u l=0.13u
xn62 n3_1 t4 vtrim avss sg13_lv_nmos w=0.5u l=0.13u
xp62 n3_1 tb4 vtrim avdd sg13_lv_pmos w=0.5u l=0.13u
* decoupling
xc1 vtrim avss cap_cmim w=8u l=8u  $ 97 fF holds the tap against comparator kickback
xw1 vtrim avss cparasitic c=2f  $ wire estimate
.ends
