.subckt tally_oneshot cmp rst vbn vbp sleep sleep_b avdd avss
* no loop here is regenerative: the pulse is held by the charge on delay, and the pulse ends its own trigger through ready
* trigger: fire_b = nand(cmp, ready)
xtp1 fire_b cmp avdd avdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum size for every static gate here: they leak in power-down and drive fF
xtp2 fire_b ready avdd avdd sg13_lv_pmos w=0.15u l=0.13u
xtn1 fire_b cmp stack avss sg13_lv_nmos w=0.15u l=0.13u
xtn2 stack ready avss avss sg13_lv_nmos w=0.15u l=0.13u
* pulse delay: filled at once by the trigger, then emptied by a starved sink
xdp delay fire_b avdd avdd sg13_lv_pmos w=0.15u l=0.13u  $ fills delay in about 0.1 ns, well before ready ends the trigger
xds delay vbn avss avss sg13_lv_nmos w=7.5u l=3.3u ng=6  $ the pulse is this sink emptying delay and its wiring; 3.3 um against the 2 um vbn diode keeps slow_cold at 1.08 times typ, where 2 um gave 1.33
xdz delay sleep avss avss sg13_lv_nmos w=0.15u l=0.13u  $ holds delay low in sleep, when vbn is gone
* rst = nor(delay_b, sleep)
xip delay_b delay avdd avdd sg13_lv_pmos w=0.15u l=0.13u
xin delay_b delay avss avss sg13_lv_nmos w=0.15u l=0.13u
xrp1 rise sleep avdd avdd sg13_lv_pmos w=0.3u l=0.13u  $ twice the minimum: two in series drive the reset switch and the bridge
xrp2 rst delay_b rise avdd sg13_lv_pmos w=0.3u l=0.13u
xrn1 rst delay_b avss avss sg13_lv_nmos w=0.15u l=0.13u
xrn2 rst sleep avss avss sg13_lv_nmos w=0.15u l=0.13u
* blanking: emptied while delay is high, refilled by 100 nA
xbn armed delay avss avss sg13_lv_nmos w=0.3u l=0.13u  $ empties 18 fF in about 0.2 ns, so ready ends the trigger 0.4 ns after it started
xbcut charge sleep avdd avdd sg13_lv_pmos w=0.15u l=0.13u  $ sleep cut
xbs armed vbp charge avdd sg13_lv_pmos w=1u l=2u  $ 100 nA, twin of the vbp reference
xbc armed avss cap_cmim w=2.8u l=2.8u  $ 12.2 fF: with about 5 fF of wiring, filled by 100 nA to the threshold of xs1p in 125 to 200 ns
xbz armed sleep avss avss sg13_lv_nmos w=0.15u l=0.13u  $ blanked in sleep and for one blanking time after it
* sense, starved on the first pull-down: bounded crowbar on the slow ramp of armed
xs1p armed_b armed avdd avdd sg13_lv_pmos w=0.15u l=0.13u
xs1n armed_b armed sense avss sg13_lv_nmos w=0.15u l=0.13u
xs1s sense vbn avss avss sg13_lv_nmos w=1u l=2u  $ 100 nA
xs2p ready armed_b avdd avdd sg13_lv_pmos w=0.15u l=0.13u
xs2n ready armed_b avss avss sg13_lv_nmos w=0.15u l=0.13u  $ unstarved: ready must fall fast to end the trigger
.ends
