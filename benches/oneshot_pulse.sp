one-shot pulse, blanking, refiring and sleep
* bias references of the interface
vref vref 0 {vdd}
ibn vref vbn 100n
xdn vbn vbn 0 0 sg13_lv_nmos w=1u l=2u
ibp vbp 0 100n
xdp vbp vbp vref vref sg13_lv_pmos w=1u l=2u
* supplies and levels
vdd vsup 0 {vdd}
rdd vsup avdd 10
vres vres 0 0.85
rres vres vreset 1k
vsl sleep 0 pwl(0 0 950n 0 950.2n {vdd})
vslb sleep_b 0 pwl(0 {vdd} 950n {vdd} 950.2n 0)
vhold hold 0 {vdd}
vholdb hold_b 0 0
* cmp from a source with the edge of the comparator: held high to refire, one short pulse, then high in sleep
vcmp drive 0 pwl(0 0 20n 0 20.5n {vdd} 400n {vdd} 403n 0 650n 0 650.5n {vdd} 652.5n {vdd} 655.5n 0 970n 0 970.5n {vdd})
rcmp drive cmp 2k
xdut cmp rst vbn vbp sleep sleep_b avdd 0 tally_oneshot
* loads on rst: the integrator (held, so that its node stays defined), the controller's bridge and wire
xint int vreset rst hold hold_b avdd 0 tally_integrator
cbridge rst 0 5f
xwire rst 0 cparasitic c=2f
* the comparator shares vbn and vbp in the channel; idle here, on a supply of its own
vtap vtap 0 0.35
rtap vtap vtrim 150k
xdec vtrim 0 cap_cmim w=8u l=8u
xcmp vreset vtrim idle vbn vbp sleep sleep_b vref 0 tally_comparator
ehalf half 0 vsup 0 0.5
.options method=gear reltol=1e-5
.control
set num_threads=1
save v(cmp) v(rst) v(half) i(vdd)
tran 0.1n 1100n
meas tran first when v(rst)=v(half) rise=1
meas tran first_end when v(rst)=v(half) fall=1
meas tran second when v(rst)=v(half) rise=2
meas tran single when v(rst)=v(half) rise=1 from=600n
meas tran single_end when v(rst)=v(half) fall=1 from=600n
* rising edges of rst, counted in windows
let high = v(rst) gt v(half)
let last = length(high) - 1
let rising = (high[1,last] - high[0,last-1]) gt 0
let stamp = time[1,last]
let held = mean(rising * (stamp lt 420n)) * last
let pulses = mean(rising * (stamp gt 600n) * (stamp lt 940n)) * last
let refires = held - 1
let pulse_ns = (first_end - first) * 1e9
let blank_ns = (second - first) * 1e9
let short_pulse_ns = (single_end - single) * 1e9
echo "pulse_ns = $&pulse_ns"
echo "blank_ns = $&blank_ns"
echo "refires = $&refires"
echo "pulses = $&pulses"
echo "short_pulse_ns = $&short_pulse_ns"
meas tran idle avg i(vdd) from=900n to=950n
meas tran asleep avg i(vdd) from=1050n to=1100n
meas tran rst_asleep max v(rst) from=960n to=1100n
let idle_na = -idle * 1e9
let sleep_na = -asleep * 1e9
echo "idle_na = $&idle_na"
echo "sleep_na = $&sleep_na"
echo "rst_asleep = $&rst_asleep"
.endc
.end
