model lag: the comparator's lag from its trip point to the reset pulse at one slope, and the one-shot's pulse and refire
xbias ibias vb vbc vbn vbp sleep sleep_b avdd 0 tally_bias

* supplies and references with their source impedance
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 2
vvreset vreset_source 0 0.85
rvreset vreset_source vreset 100
cvreset vreset 0 10p
vbias_rail bias_rail 0 {vdd}
ibias bias_rail ibias 20n
rbias bias_rail ibias 10G
vhigh high 0 {vdd}
vsleep sleep 0 0
vsleep_b sleep_b 0 {vdd}

* threshold from the tap with the ladder's output resistance and decoupling
vtap vtap 0 {tap}
rtap vtap vtrim 150k
xdec vtrim 0 cap_cmim w=8u l=8u
xwtrim vtrim 0 cparasitic c=2f

* node from a ramp: held at VRESET, one packet at 0.5 mV/ns that ends as a reset pulse would end
* it, then down at 0.5 mV/ns to a knee above the trip point, at the slope under test to below it,
* and 15 mV under it, where it is held so that the one-shot refires; the bench gives the corners
vramp ramp 0 pwl(0 0.85 {start} 0.85 {first} {trip - 0.008} {reset} 0.85 {bend} {knee} {low} {bottom} {low + 30n} {trip - 0.015})
rramp ramp inp 100k
xnode inp 0 cap_cmim w=3u l=3u

* comparator and one-shot with the loads of the front end; the integrator's node is held
xcomparator inp vtrim cmp vbn vbp sleep sleep_b avdd 0 tally_comparator
xwcmp cmp 0 cparasitic c=0.5f
xoneshot cmp tick vbn vbp sleep sleep_b avdd 0 tally_oneshot
xintegrator node vreset tick high 0 avdd 0 tally_integrator
xwtick tick 0 cparasitic c=1f
xwire tick 0 cparasitic c=5f

.options method=gear reltol=1e-5 trtol=1
.tran 0.1n {stop} 0 5n
.control
set num_threads=1
save v(inp) v(tick)
run
set wr_singlescale
set wr_vecnames
wrdata lag.txt v(inp) v(tick)
.endc
.end
