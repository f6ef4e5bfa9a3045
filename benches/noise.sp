noise: per-packet noise estimate, kTC of the node plus the comparator and ladder at the crossing
.include $ROOT/benches/supplies.inc
xbias ibias vb vbc vbn vbp sleep sleep_b avdd 0 tally_bias
xtrimdac vreset vref t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vtrim sleep sleep_b avdd 0 tally_trimdac
xinput det iref int vreset vb vbc run run_b cal cal_b avdd 0 tally_input
xintegrator int vreset tick hold hold_b avdd 0 tally_integrator
xcomparator int vtrim cmp vbn vbp sleep sleep_b avdd 0 tally_comparator
* the one-shot's input gate loads the comparator; its loop has no operating point with the node held
xload cmp 0 cparasitic c=1f
rtick tick 0 2k
idet detector 0 0
vclock_unused clock_control_unused 0 0

* node held at a level through a noiseless resistor, so that the node keeps its own capacitance
vdrive drive 0 dc 0.6 ac 1
rdrive drive int 1g noisy=0
iprobe 0 int dc 0 ac 1

* counting at mid code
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
rhold 0 hold 2k
rhold_b high hold_b 2k
rsleep 0 sleep 2k
rsleep_b high sleep_b 2k
ven en_source 0 0
vpd pd_source 0 0
vstop stop_source 0 0
bthermal thermal 0 v = temper + 273.15
rthermal thermal 0 1meg

.control
set num_threads=1
* node capacitance at mid swing
op
let kelvin = v(thermal)
set kelvin_value = "$&kelvin"
let half = v(avdd) / 2
set half_value = "$&half"
ac lin 1 100k 100k
let node = imag(1 / v(int)) / (2 * pi * 100e3)
set node_value = "$&node"

* comparator trip point with the node driven directly
alter rdrive resistance = 1m
alter iprobe acmag = 0
dc vdrive 0.25 0.45 0.0002
meas dc coarse when v(cmp)=$half_value cross=1
let low = coarse - 0.0005
let high = coarse + 0.0005
dc vdrive $&low $&high 0.000001
meas dc trip when v(cmp)=$half_value cross=1
set trip_value = "$&trip"
alter vdrive dc = $trip_value

* noise at the output, referred back with the low-frequency gain
noise v(cmp) vdrive dec 20 50 10g
let total = onoise_total
set total_value = "$&total"
setplot previous
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let comparator_mv = 1000 * $total_value / gain
let node_ff = 1e15 * $node_value
let ktc_e = sqrt(1.380649e-23 * $kelvin_value * $node_value) / 1.602176634e-19
let comparator_e = comparator_mv * 1e-3 * $node_value / 1.602176634e-19
let noise_e = sqrt(ktc_e * ktc_e + comparator_e * comparator_e)
echo "node_ff = $&node_ff"
echo "comparator_mv = $&comparator_mv"
echo "ktc_e = $&ktc_e"
echo "comparator_e = $&comparator_e"
echo "noise_e = $&noise_e"
.endc
.end
