.subckt tally_bias ibias vb vbc vbn vbp sleep sleep_b avdd avss
* split ibias into 8 nA for vb, 8 nA for vbc and 4 nA for the switched branch
* the splitters' gates sit at avss and their well at ibias, so the pin needs no current from avdd
xs1 vb_1 avss ibias ibias sg13_lv_pmos w=0.6u l=10u ng=4  $ four 0.15 um fingers, 8 nA
xs2 vb_2 avss vb_1 ibias sg13_lv_pmos w=0.6u l=10u ng=4  $ a stack of four lifts ibias above vbc by 4 UT at fast_hot
xs3 vb_3 avss vb_2 ibias sg13_lv_pmos w=0.6u l=10u ng=4
xs4 vb avss vb_3 ibias sg13_lv_pmos w=0.6u l=10u ng=4
xs5 vbc_1 avss ibias ibias sg13_lv_pmos w=0.6u l=10u ng=4  $ twin of xs1 for vbc
xs6 vbc_2 avss vbc_1 ibias sg13_lv_pmos w=0.6u l=10u ng=4
xs7 vbc_3 avss vbc_2 ibias sg13_lv_pmos w=0.6u l=10u ng=4
xs8 vbc avss vbc_3 ibias sg13_lv_pmos w=0.6u l=10u ng=4
xs9 branch_1 avss ibias ibias sg13_lv_pmos w=0.3u l=10u ng=2  $ half of xs1, 4 nA
xs10 branch_2 avss branch_1 ibias sg13_lv_pmos w=0.3u l=10u ng=2
xs11 branch_3 avss branch_2 ibias sg13_lv_pmos w=0.3u l=10u ng=2
xs12 branch avss branch_3 ibias sg13_lv_pmos w=0.3u l=10u ng=2
* vb master
xm1 vb vb avss avss sg13_lv_nmos w=2.1u l=6u ng=14  $ fourteen DI fingers at 0.57 nA each: the pin sits near 0 V at 0.5 nA at typ
xc1 vb avss cap_cmim w=58u l=58u  $ 5 pF: the DI_ref channel charge at switch-in moves vb 0.03 mV, and master shot noise reaches the 1 pF pin divided by five
* vbc master, a stack of nine cascode fingers
xm2 vbc vbc vbc_4 avss sg13_lv_nmos w=0.15u l=4u  $ nine fingers in series carry 8 nA: the DI drain sits UT ln(ratio) above the pin, free of threshold
xm3 vbc_4 vbc vbc_5 avss sg13_lv_nmos w=0.15u l=4u
xm4 vbc_5 vbc vbc_6 avss sg13_lv_nmos w=0.15u l=4u
xm5 vbc_6 vbc vbc_7 avss sg13_lv_nmos w=0.15u l=4u
xm6 vbc_7 vbc vbc_8 avss sg13_lv_nmos w=0.15u l=4u
xm7 vbc_8 vbc vbc_9 avss sg13_lv_nmos w=0.15u l=4u
xm8 vbc_9 vbc vbc_10 avss sg13_lv_nmos w=0.15u l=4u
xm9 vbc_10 vbc vbc_11 avss sg13_lv_nmos w=0.15u l=4u
xm10 vbc_11 vbc avss avss sg13_lv_nmos w=0.15u l=4u
xc2 vbc avss cap_cmim w=18u l=18u  $ 0.5 pF, vbc reaches the pin only through the DI drain sensitivity
* branch master, always on, so that cutting the branch kicks only this node
xm11 branch branch branch_4 avss sg13_lv_nmos w=0.15u l=10u  $ two fingers in series at 4 nA sit above 2 UT at fast_hot
xm12 branch_4 branch avss avss sg13_lv_nmos w=0.15u l=10u
* vbp from the branch master
xm13 mirror branch avss avss sg13_lv_nmos w=1.5u l=10u ng=10  $ ten fingers, twenty times the stack: 84 to 98 nA, lifted by the drain at vbp; matched stacks for 100 nA settled vbp too slowly after power-down
xm14 vbp sleep_b cut avss sg13_lv_nmos w=0.15u l=0.13u  $ minimum switch, two in series: one leaks 0.5 nA at fast_hot in power-down
xm15 cut sleep_b mirror avss sg13_lv_nmos w=0.15u l=0.13u
xm16 vbp vbp avdd avdd sg13_lv_pmos w=1u l=2u  $ the vbp diode
xm17 vbp sleep_b avdd avdd sg13_lv_pmos w=0.15u l=0.13u  $ pulls vbp to avdd in power-down
* vbn from vbp
xm18 copy_1 vbp avdd avdd sg13_lv_pmos w=2u l=2u ng=2  $ two of twice the width in series match xm16 with less drain sensitivity; 1 um fingers as in xm16, since single 2 um fingers carried 8 to 14 % less
xm19 copy vbp copy_1 avdd sg13_lv_pmos w=2u l=2u ng=2
xm20 vbn sleep copy avdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum switch, cuts the branch in power-down
xm21 vbn vbn avss avss sg13_lv_nmos w=1u l=2u  $ the vbn diode
xm22 vbn sleep avss avss sg13_lv_nmos w=0.15u l=0.13u  $ pulls vbn to avss in power-down
.ends
