.subckt tally_integrator int vreset rst hold hold_b avdd avss
* integration capacitor
xc1 int avss cap_cmim w=2.6u l=2.6u  $ 10.6 fF: with the comparator input, switches and wire the node is about 18.6 fF and the corners calibrate about mid range
xw1 int avss cparasitic c=1f  $ wire estimate until drawn
* reset switch
xm1 int gate vreset avdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum width: its off leakage from vreset sets the node leakage at fast_hot, on-resistance times 20 fF about 0.5 ns
* reset drive nor(rst, hold)
xm2 gate rst avss avss sg13_lv_nmos w=0.3u l=0.13u  $ fast pull-down starts the reset
xm3 gate hold avss avss sg13_lv_nmos w=0.15u l=0.13u  $ minimum width, hold is slow
xm4 mid hold avdd avdd sg13_lv_pmos w=0.3u l=0.13u  $ series pull-up ends the pulse, leakage kept small
xm5 gate rst mid avdd sg13_lv_pmos w=0.3u l=0.13u  $ twin of xm4
xw2 gate avss cparasitic c=0.5f  $ wire estimate until drawn
.ends
