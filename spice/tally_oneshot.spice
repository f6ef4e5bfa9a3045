.subckt tally_oneshot cmp rst vbn vbp sleep sleep_b avdd avss
* trigger, held by rst: fire_b = not(cmp and ready or rst)
xtn1 fire_b cmp stack avss sg13_lv_nmos w=0.15u l=0.13u  $ minimum size for every static gate here: they leak in power-down and drive fF
xtn2 stack ready avss avss sg13_lv_nmos w=0.15u l=0.13u
xtn3 fire_b rst avss avss sg13_lv_nmos w=0.15u l=0.13u  $ holds the trigger, so a runt on cmp still gives a whole pulse
xtp1 pull cmp avdd avdd sg13_lv_pmos w=0.15u l=0.13u
xtp2 pull ready avdd avdd sg13_lv_pmos w=0.15u l=0.13u
xtp3 fire_b rst pull avdd sg13_lv_pmos w=0.15u l=0.13u
* rst = nor(fire_b, late, sleep)
xrp1 rise1 sleep avdd avdd sg13_lv_pmos w=0.15u l=0.13u
xrp2 rise2 late rise1 avdd sg13_lv_pmos w=0.15u l=0.13u
xrp3 rst fire_b rise2 avdd sg13_lv_pmos w=0.15u l=0.13u
xrn1 rst fire_b avss avss sg13_lv_nmos w=0.15u l=0.13u
xrn2 rst late avss avss sg13_lv_nmos w=0.15u l=0.13u
xrn3 rst sleep avss avss sg13_lv_nmos w=0.15u l=0.13u
* pulse delay
xdp1 fire fire_b avdd avdd sg13_lv_pmos w=0.15u l=0.13u
xdn1 fire fire_b avss avss sg13_lv_nmos w=0.15u l=0.13u
xdp2 late_b fire avdd avdd sg13_lv_pmos w=0.15u l=0.13u  $ unstarved, resets the delay at once
xds late_b vbn starve avss sg13_lv_nmos w=3.6u l=2u ng=2  $ two wide fingers: the pulse moves least over corners, its drain is the delay capacitance
xdn2 starve fire avss avss sg13_lv_nmos w=0.3u l=0.13u  $ below the source, so no charge is shared onto late_b
xdp3 late late_b avdd avdd sg13_lv_pmos w=0.15u l=0.13u
xdn3 late late_b avss avss sg13_lv_nmos w=0.15u l=0.13u
* blanking stretcher, set at the end of the pulse, released by 100 nA
xbn armed late avss avss sg13_lv_nmos w=0.3u l=0.13u  $ set by late, not rst: a state with late high and no pulse cannot hold
xbcut charge sleep avdd avdd sg13_lv_pmos w=0.15u l=0.13u  $ sleep cut
xbs armed vbp charge avdd sg13_lv_pmos w=1u l=2u  $ 100 nA, twin of the vbp reference
xbc armed avss cap_cmim w=3.4u l=3.4u  $ 18 fF, charged by 100 nA to the threshold of xs1p in about 170 ns
xbz armed sleep avss avss sg13_lv_nmos w=0.15u l=0.13u  $ blanked in sleep and for one blanking time after it
* sense, starved on the pull-down: bounded crowbar on the slow ramp, slow fall of ready
xs1p armed_b armed avdd avdd sg13_lv_pmos w=0.15u l=0.13u
xs1n armed_b armed sense1 avss sg13_lv_nmos w=0.15u l=0.13u
xs1s sense1 vbn avss avss sg13_lv_nmos w=1u l=2u  $ 100 nA
xs2p ready armed_b avdd avdd sg13_lv_pmos w=0.15u l=0.13u
xs2n ready armed_b sense2 avss sg13_lv_nmos w=0.15u l=0.13u
xs2s sense2 vbn avss avss sg13_lv_nmos w=1u l=2u  $ 100 nA: ready falls slowly, so late stays high until xbc is empty
* wire estimates
xwfire fire_b avss cparasitic c=0.5f
xwlate late_b avss cparasitic c=0.5f
xwarmed armed avss cparasitic c=0.5f
xwready ready avss cparasitic c=0.5f
xwfire_high fire avss cparasitic c=0.3f
xwlate_high late avss cparasitic c=0.3f
xwarmed_b armed_b avss cparasitic c=0.3f
xwstack stack avss cparasitic c=0.2f
xwpull pull avss cparasitic c=0.2f
xwrise1 rise1 avss cparasitic c=0.2f
xwrise2 rise2 avss cparasitic c=0.2f
xwstarve starve avss cparasitic c=0.2f
xwcharge charge avss cparasitic c=0.2f
xwsense1 sense1 avss cparasitic c=0.2f
xwsense2 sense2 avss cparasitic c=0.2f
.ends
