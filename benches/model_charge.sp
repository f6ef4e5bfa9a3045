model charge: the node's charge from VRESET to the trip point of one threshold, from a 10 nA ramp that starts after the one-shot's own reset pulse from that threshold
.include $ROOT/spice/tally_frontend.spice
xbias ibias vb vbc vbn vbp sleep sleep_b avdd 0 tally_bias
xfrontend det iref vreset vtrim vb vbc vbn vbp run run_b cal cal_b hold hold_b sleep sleep_b tick avdd 0 tally_frontend
xwire tick 0 cparasitic c=5f

* supplies and references with their source impedance
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 2
vvreset vreset_source 0 0.85
rvreset vreset_source vreset 100
cvreset vreset 0 10p
vbias_rail bias_rail 0 {vdd}
ibias bias_rail ibias 20n
rbias bias_rail ibias 10G

* the detector current is pulled from the pin with neither its capacitance nor its shunt, so that
* the DI carries exactly this current at every instant
idet det 0 10n
ciref iref 0 0.2p
riref iref 0 100G

* threshold from a tap with the ladder's output resistance and decoupling
vtap vtap 0 {tap}
rtap vtap vtrim 150k
xdec vtrim 0 cap_cmim w=8u l=8u
xwtrim vtrim 0 cparasitic c=2f

* counting, node held for the first 100 ns
vhigh high 0 {vdd}
rcal 0 cal 2k
rcal_b high cal_b 2k
rrun high run 2k
rrun_b 0 run_b 2k
rsleep 0 sleep 2k
rsleep_b high sleep_b 2k
vhold hold_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vhold_b hold_b_drive 0 pwl(0 0 100n 0 101n {vdd})
rhold hold_drive hold 2k
rhold_b hold_b_drive hold_b 2k

.options method=gear reltol=1e-5 trtol=1
.tran 5n {stop} 0 5n
.control
set num_threads=1
save v(xfrontend.int) v(tick)
run
let node = v(xfrontend.int)
set wr_singlescale
set wr_vecnames
wrdata charge.txt node v(tick)
.endc
.end
