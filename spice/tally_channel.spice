.subckt tally_channel det iref ibias vreset vref clk en pd stop count17 count16 count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 ready trim4 trim3 trim2 trim1 trim0 avdd avss
* analog
xbias ibias vb vbc vbn vbp drive_sleep drive_sleep_b avdd avss tally_bias
xtrimdac vreset vref drive_trim4 drive_trim3 drive_trim2 drive_trim1 drive_trim0 drive_trim_b4 drive_trim_b3 drive_trim_b2 drive_trim_b1 drive_trim_b0 vtrim drive_sleep drive_sleep_b avdd avss tally_trimdac
xfrontend det iref vreset vtrim vb vbc vbn vbp drive_run drive_run_b drive_cal drive_cal_b drive_hold drive_hold_b drive_sleep drive_sleep_b tick avdd avss tally_frontend

* controller
* clk is a digital node from the bench, because it reaches only the controller
ainputs [en pd stop tick] [logic_en logic_pd logic_stop logic_tick] input_bridge
acontroller [clk logic_en logic_pd logic_stop logic_tick] [logic_count17 logic_count16 logic_count15 logic_count14 logic_count13 logic_count12 logic_count11 logic_count10 logic_count9 logic_count8 logic_count7 logic_count6 logic_count5 logic_count4 logic_count3 logic_count2 logic_count1 logic_count0 logic_ready logic_trim4_inverse logic_trim3 logic_trim2 logic_trim1 logic_trim0 logic_trim_b4 logic_trim_b3_inverse logic_trim_b2_inverse logic_trim_b1_inverse logic_trim_b0_inverse logic_cal logic_cal_b_inverse logic_run logic_run_b_inverse logic_hold_inverse logic_hold_b logic_sleep logic_sleep_b_inverse] controller
aoutputs [logic_count17 logic_count16 logic_count15 logic_count14 logic_count13 logic_count12 logic_count11 logic_count10 logic_count9 logic_count8 logic_count7 logic_count6 logic_count5 logic_count4 logic_count3 logic_count2 logic_count1 logic_count0 logic_ready logic_trim3 logic_trim2 logic_trim1 logic_trim0 logic_trim_b4 logic_cal logic_run logic_hold_b logic_sleep] [count17 count16 count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 ready trim3 trim2 trim1 trim0 line_trim_b4 line_cal line_run line_hold_b line_sleep] output_bridge
* lines that idle high arrive as their complement, so the operating point sees the idle state
ainverted [logic_trim4_inverse logic_trim_b3_inverse logic_trim_b2_inverse logic_trim_b1_inverse logic_trim_b0_inverse logic_cal_b_inverse logic_run_b_inverse logic_hold_inverse logic_sleep_b_inverse] [trim4 line_trim_b3 line_trim_b2 line_trim_b1 line_trim_b0 line_cal_b line_run_b line_hold line_sleep_b] inverting_bridge
.model input_bridge adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p)
.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=5f t_rise=1n t_fall=1n)
.model inverting_bridge dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} input_load=5f t_rise=1n t_fall=1n)
.model controller d_cosim simulation="$ROOT/build/cosim/tally_cosim.so" delay=100p

* control line drivers
* the bridges are ideal, so each line gets the output resistance of a small gate and its wire
rtrim4 trim4 drive_trim4 2k
rtrim3 trim3 drive_trim3 2k
rtrim2 trim2 drive_trim2 2k
rtrim1 trim1 drive_trim1 2k
rtrim0 trim0 drive_trim0 2k
rtrim_b4 line_trim_b4 drive_trim_b4 2k
rtrim_b3 line_trim_b3 drive_trim_b3 2k
rtrim_b2 line_trim_b2 drive_trim_b2 2k
rtrim_b1 line_trim_b1 drive_trim_b1 2k
rtrim_b0 line_trim_b0 drive_trim_b0 2k
rcal line_cal drive_cal 2k
rcal_b line_cal_b drive_cal_b 2k
rrun line_run drive_run 2k
rrun_b line_run_b drive_run_b 2k
rhold line_hold drive_hold 2k
rhold_b line_hold_b drive_hold_b 2k
rsleep line_sleep drive_sleep 2k
rsleep_b line_sleep_b drive_sleep_b 2k
xwire_tick tick avss cparasitic c=5f  $ tick route to the controller and its input
.ends
