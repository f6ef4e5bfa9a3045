.subckt tally_comparator inp inn out vbn vbp sleep sleep_b avdd avss
* tail
xmtail tail vbn cut avss sg13_lv_nmos w=25u l=2u ng=25  $ 2.5 uA, 1 um fingers like the vbn reference
xmcut cut sleep_b avss avss sg13_lv_nmos w=1u l=0.13u  $ sleep cut, a few mV at 2.5 uA
* input pair
xmn inner inn tail avss sg13_lv_nmos w=2u l=0.5u  $ weak inversion for headroom at 0.46 V; 1 um2 keeps flicker noise in budget and the load on the integration node small
xmp outer inp tail avss sg13_lv_nmos w=2u l=0.5u  $ twin of xmn
* diode loads
xlinner inner inner avdd avdd sg13_lv_pmos w=0.5u l=0.3u  $ low gain, small gate load for a fast first stage
xlouter outer outer avdd avdd sg13_lv_pmos w=0.5u l=0.3u  $ twin of xlinner
* turn the inn side down
xmfold fold inner avdd avdd sg13_lv_pmos w=0.5u l=0.3u  $ ratio one to xlinner
xlfold fold fold avss avss sg13_lv_nmos w=0.25u l=0.3u  $ nmos diode for the pull-down mirror
* push-pull output stage
xmup stage outer avdd avdd sg13_lv_pmos w=1.5u l=0.3u  $ three times xlouter
xmdown stage fold avss avss sg13_lv_nmos w=0.63u l=0.3u  $ trims the systematic offset to under 1 mV at typ
* output inverter, starved on the pull-down only
* vbp is left unconnected: a starved pull-up would slow the firing edge and disturb vbp as its drain swings
xiup out stage avdd avdd sg13_lv_pmos w=0.3u l=0.13u  $ unstarved for a fast rising edge
xidown out stage sink avss sg13_lv_nmos w=0.3u l=0.13u  $ twin of xiup
xsdown sink vbn avss avss sg13_lv_nmos w=10u l=2u ng=10  $ 1 uA, limits crowbar while stage moves slowly
* sleep
xpinner inner sleep_b avdd avdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum size: the sleep pull-ups only hold nodes
xpouter outer sleep_b avdd avdd sg13_lv_pmos w=0.15u l=0.13u
xpstage stage sleep_b avdd avdd sg13_lv_pmos w=0.15u l=0.13u
xpout out sleep avss avss sg13_lv_nmos w=0.15u l=0.13u
* wire estimates
xwtail tail avss cparasitic c=1f
xwinner inner avss cparasitic c=1f
xwouter outer avss cparasitic c=1f
xwfold fold avss cparasitic c=0.5f
xwstage stage avss cparasitic c=1f
xwsink sink avss cparasitic c=0.5f
xwcut cut avss cparasitic c=0.2f
xwout out avss cparasitic c=0.5f
.ends
