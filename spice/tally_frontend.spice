.subckt tally_frontend det iref vreset vtrim vb vbc vbn vbp run run_b cal cal_b hold hold_b sleep sleep_b tick avdd avss
xinput det iref int vreset vb vbc run run_b cal cal_b avdd avss tally_input
xintegrator int vreset tick hold hold_b avdd avss tally_integrator
xcomparator int vtrim cmp vbn vbp sleep sleep_b avdd avss tally_comparator
xoneshot cmp tick vbn vbp sleep sleep_b avdd avss tally_oneshot
* the blocks are drawn and extracted one by one; the wires that join them are not drawn, so they
* keep estimates
xwint int avss cparasitic c=1f  $ node from the input stage over the integrator to the comparator
xwcmp cmp avss cparasitic c=0.5f
xwtick tick avss cparasitic c=1f  $ reset pulse from the one-shot to the integrator and the controller
.ends
