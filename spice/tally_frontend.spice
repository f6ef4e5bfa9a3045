.subckt tally_frontend det iref vreset vtrim vb vbc vbn vbp run run_b cal cal_b hold hold_b sleep sleep_b tick avdd avss
xinput det iref int vreset vb vbc run run_b cal cal_b avdd avss tally_input
xintegrator int vreset tick hold hold_b avdd avss tally_integrator
xcomparator int vtrim cmp vbn vbp sleep sleep_b avdd avss tally_comparator
xoneshot cmp tick vbn vbp sleep sleep_b avdd avss tally_oneshot
.ends
