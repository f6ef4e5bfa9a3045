.subckt tally_input det iref int vreset vb vbc run run_b cal cal_b avdd avss
* detector path
xm1 det_x vb det avss sg13_lv_nmos w=0.15u l=6u  $ one finger of the vb master; 6 um keeps the pin under 60 mV at 0.5 nA at fast_hot and its channel charge small
xm2 det_c vbc det_x avss sg13_lv_nmos w=0.15u l=4u  $ one finger of the vbc master stack, so the DI drain sits 5 to 7 UT above the pin
xm3 joined run det_c avss sg13_lv_nmos w=0.15u l=0.13u  $ minimum select switch: with its gate at AVDD its gate current reaches the node
xm4 vreset run_b det_c avss sg13_lv_nmos w=0.15u l=0.13u  $ minimum dump switch
* reference path, a twin of the detector path
xm5 ref_x vb iref avss sg13_lv_nmos w=0.15u l=6u  $ twin of xm1
xm6 ref_c vbc ref_x avss sg13_lv_nmos w=0.15u l=4u  $ twin of xm2
xm7 joined cal ref_c avss sg13_lv_nmos w=0.15u l=0.13u  $ twin of xm3
xm8 vreset cal_b ref_c avss sg13_lv_nmos w=0.15u l=0.13u  $ twin of xm4
* node device, common to both paths
xm9 int avdd joined avss sg13_lv_nmos w=0.15u l=0.13u  $ near VRESET it runs as a second cascode; being common, it stops both paths' drains following the node at one level
* narrow fingers: a 0.15 um finger has a third of the drain sensitivity of a 1 um one, and the
* cascode's drain-to-gate tunnelling, drawn from the node, grows with its width
* the switches are nmos only: a pmos half on the node adds about 1 pA of junction and gate current
* at fast_hot
.ends
