.subckt tally_input det iref int vreset vb run run_b cal cal_b avdd avss
* detector path
xm1 det_x vb det avss sg13_lv_nmos w=0.3u l=6u  $ a twelfth of the master, long for a small drain sensitivity
xm2 det_c vb det_x avss sg13_lv_nmos w=1u l=1u  $ narrow: its drain-to-gate tunnelling, 3.3 pA per um at 1 V and 85 C, is drawn from the node
xm3 int run_b det_c avdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum switch to the node
xm9 int run det_c avss sg13_lv_nmos w=0.15u l=0.13u  $ carries the current where the node is low at slow_cold and the pmos fades
xm4 vreset run det_c avdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum switch to the dump
* reference path, a twin of the detector path
xm5 ref_x vb iref avss sg13_lv_nmos w=0.3u l=6u  $ twin of xm1
xm6 ref_c vb ref_x avss sg13_lv_nmos w=1u l=1u  $ twin of xm2
xm7 int cal_b ref_c avdd sg13_lv_pmos w=0.15u l=0.13u  $ twin of xm3
xm10 int cal ref_c avss sg13_lv_nmos w=0.15u l=0.13u  $ twin of xm9
xm8 vreset cal ref_c avdd sg13_lv_pmos w=0.15u l=0.13u  $ twin of xm4
* keep the steering switches at minimum length: a longer gate leaks more in this kit
* wire estimates until drawn
xw1 det_x avss cparasitic c=0.5f
xw2 det_c avss cparasitic c=1f
xw3 ref_x avss cparasitic c=0.5f
xw4 ref_c avss cparasitic c=1f
xw5 int avss cparasitic c=1f
.ends
