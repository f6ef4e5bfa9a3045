.subckt tally_bias ibias vb vbn vbp sleep sleep_b avdd avss
* master
xm1 ibias ibias avss avss sg13_lv_nmos w=3.6u l=6u ng=12  $ twelve 0.3u fingers, each a twin of the input transistor
xr1 ibias vb avss rppd w=0.5u l=2u  $ joins the master to vb, 1 kOhm against its 1.7 MOhm
xc1 vb avss cap_cmim w=26u l=26u  $ 1 pF against the kick of the cascode drains through their overlap
* vbp from vb
xm2 mirror vb avss avss sg13_lv_nmos w=10.8u l=6u ng=36  $ three masters, about 100 nA at typ once drain-induced barrier lowering is counted
xm3 vbp sleep_b mirror avss sg13_lv_nmos w=0.15u l=0.13u  $ minimum switch, cuts the branch in power-down
xm4 vbp vbp avdd avdd sg13_lv_pmos w=1u l=2u  $ the vbp diode
xm5 vbp sleep_b avdd avdd sg13_lv_pmos w=0.15u l=0.13u  $ pulls vbp to avdd in power-down
* vbn from vbp
xm6 copy vbp avdd avdd sg13_lv_pmos w=1u l=2u  $ twin of xm4
xm7 vbn sleep copy avdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum switch, cuts the branch in power-down
xm8 vbn vbn avss avss sg13_lv_nmos w=1u l=2u  $ the vbn diode
xm9 vbn sleep avss avss sg13_lv_nmos w=0.15u l=0.13u  $ pulls vbn to avss in power-down
.ends
