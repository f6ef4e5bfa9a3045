.subckt tally_comparator inp inn out vbn vbp sleep sleep_b avdd avss
* vbn is not used: every current here is taken from vbp
* tail
xmtail feed vbp avdd avdd sg13_lv_pmos w=35u l=2u ng=35  $ 3.5 uA, thirty-five fingers of the vbp diode; the whole idle current
xmcut cutmid sleep feed avdd sg13_lv_pmos w=1u l=0.13u  $ two cuts in series leak 1.2 nA at fast_hot, one leaks 4 nA
xmcut2 tail sleep cutmid avdd sg13_lv_pmos w=1u l=0.13u
* input pair, n-well on the tail
xmp dp inp tail tail sg13_lv_pmos w=1u l=0.3u  $ 1 um wide: gate current on the node under 1 pA mean at fast_hot; well on the tail for headroom at 0.43 V and slow_cold
xmn first inn tail tail sg13_lv_pmos w=1u l=0.3u  $ twin of xmp
* diode loads with a cross-coupled half
xlp dp dp avss avss sg13_lv_nmos w=0.6u l=0.45u ng=2
xln first first avss avss sg13_lv_nmos w=0.6u l=0.45u ng=2
xxp dp first avss avss sg13_lv_nmos w=0.3u l=0.45u  $ half a load: doubles the differential current gain, far from hysteresis
xxn first dp avss avss sg13_lv_nmos w=0.3u l=0.45u
* turn the inp side up
xmf foldcut dp avss avss sg13_lv_nmos w=0.6u l=0.45u ng=2  $ twin of xlp, carries nothing while inp sits at VRESET
xcf foldmid tail foldcut avss sg13_lv_nmos w=0.5u l=0.13u  $ cascode on the tail holds the drain of xmf near dp, so drain-induced barrier lowering does not unbalance the fold
xcf2 fold sleep_b foldmid avss sg13_lv_nmos w=0.3u l=0.13u  $ sleep cut: xmf is long and leaks 13 nA per um with its drain high
xlf fold fold avdd avdd sg13_lv_pmos w=0.6u l=0.5u
xpfold fold sleep_b avdd avdd sg13_lv_pmos w=0.15u l=0.13u  $ holds the pull-up off in sleep
* push-pull stage, low while idle
xmup stage fold avdd avdd sg13_lv_pmos w=1.8u l=0.5u ng=3  $ three times xlf
xmdown stage first avss avss sg13_lv_nmos w=1.8u l=0.45u ng=6  $ three times xln: balances xmup at inp = inn and draws nothing while idle
* first inverter, starved on the pull-up
xsup starve vbp avdd avdd sg13_lv_pmos w=9u l=2u ng=9  $ 0.9 uA bounds the crowbar while a slow crossing passes
xaup sharp stage starve avdd sg13_lv_pmos w=0.3u l=0.13u
xadown sharp stage amid avss sg13_lv_nmos w=0.27u l=0.45u  $ current density of xln at 0.9 uA: the trip follows the stage's balance level over corners
xacut amid sleep_b avss avss sg13_lv_nmos w=0.6u l=0.13u  $ sleep cut on the source side, off the fast node
* output inverter
xocut outp sleep avdd avdd sg13_lv_pmos w=0.3u l=0.13u  $ sleep cut
xoup out sharp outp avdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum size: its gate loads the first inverter
xodown out sharp avss avss sg13_lv_nmos w=0.15u l=0.13u
* sleep holds the stage low, so out is low
xzstage stage sleep avss avss sg13_lv_nmos w=0.15u l=0.13u
xzsharp sharp sleep_b avdd avdd sg13_lv_pmos w=0.15u l=0.13u
.ends
