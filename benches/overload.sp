overload: front end at a detector current far above range keeps counting at the blanking rate
.include $ROOT/spice/tally_frontend.spice
.include $ROOT/benches/supplies.inc
.param idet=1u
xbias ibias vb vbc vbn vbp sleep sleep_b avdd 0 tally_bias
xtrimdac vreset vref t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vtrim sleep sleep_b avdd 0 tally_trimdac
xfrontend det iref vreset vtrim vb vbc vbn vbp run run_b cal cal_b hold hold_b sleep sleep_b tick avdd 0 tally_frontend
xwire tick 0 cparasitic c=5f
idet detector 0 {idet}

* controls for counting at mid code
vhigh high 0 {vdd}
rt4 high t4 2k
rt3 0 t3 2k
rt2 0 t2 2k
rt1 0 t1 2k
rt0 0 t0 2k
rtb4 0 tb4 2k
rtb3 high tb3 2k
rtb2 high tb2 2k
rtb1 high tb1 2k
rtb0 high tb0 2k
rcal 0 cal 2k
rcal_b high cal_b 2k
rrun high run 2k
rrun_b 0 run_b 2k
* node held for the first 100 ns, so that the operating point exists
vhold hold_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vhold_b hold_b_drive 0 pwl(0 0 100n 0 101n {vdd})
rhold hold_drive hold 2k
rhold_b hold_b_drive hold_b 2k
rsleep 0 sleep 2k
rsleep_b high sleep_b 2k

ven en_source 0 0
vpd pd_source 0 0
vstop stop_source 0 0
.options method=gear reltol=1e-5

.control
set num_threads=1
save tick avdd_source
tran 0.2n 3u 0 2n
let vdd = v(avdd_source)
let half = vdd[0] / 2
meas tran first when v(tick)=$&half rise=1
meas tran tenth when v(tick)=$&half rise=11
let rate_mhz = 10 / (tenth - first) / 1e6
meas tran last when v(tick)=$&half rise=last
let last_tick_us = last * 1e6
echo "rate_mhz = $&rate_mhz"
echo "last_tick_us = $&last_tick_us"
.endc
.end
