.subckt tally_integrator int vreset rst hold hold_b avdd avss
* integration capacitor
xc1 int avss cap_cmim w=2.68u l=2.68u  $ 11.2 fF: with the extracted wiring of the node's three blocks, the switches and the comparator input the node is about 20 fF, so the corners calibrate about mid range
* reset switch
xm1 int gate vreset avdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum width: its off leakage from vreset sets the node leakage at fast_hot
xm6 int gate_b vreset avss sg13_lv_nmos w=0.15u l=0.13u  $ minimum nmos half: lifts the node from 0.27 V while the pmos is still slow, and cancels part of its charge injection
* reset drive nor(rst, hold) and its complement
xm2 gate rst avss avss sg13_lv_nmos w=0.3u l=0.13u  $ fast pull-down starts the reset
xm3 gate hold avss avss sg13_lv_nmos w=0.15u l=0.13u  $ minimum width, hold is slow
xm4 mid hold avdd avdd sg13_lv_pmos w=0.3u l=0.13u  $ series pull-up ends the pulse, leakage kept small
xm5 gate rst mid avdd sg13_lv_pmos w=0.3u l=0.13u  $ twin of xm4
xm7 gate_b gate avss avss sg13_lv_nmos w=0.15u l=0.13u  $ minimum inverter for the nmos half
xm8 gate_b gate avdd avdd sg13_lv_pmos w=0.3u l=0.13u  $ twice the nmos for an even edge
.ends
