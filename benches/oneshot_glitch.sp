one-shot in the loop: comparator, one-shot and integrator, glitches of a few mV on vtrim through a slow and a fast crossing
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
xresdec vreset 0 cap_cmim w=10u l=10u
vsl sleep 0 0
vslb sleep_b 0 {vdd}
vhold hold 0 0
vholdb hold_b 0 {vdd}
* threshold from a ladder tap; a 200 mV square wave through 2.3 fF kicks it by about 4.6 mV at each edge
vtap vtap 0 0.35
rtap vtap vtrim 150k
xdec vtrim 0 cap_cmim w=8u l=8u
vglitch glitch 0 pulse(0 0.2 0 0.2n 0.2n 4n 16n)
rglitch glitch kick 1k
xkick kick vtrim cap_cmim w=1.2u l=1.2u
* detector with a 50 GOhm shunt: 0.1 nA from 7 mV above vtrim, then 10 nA from 2 us for one whole packet
idim int 0 0.1n
ibright int 0 pwl(0 0 2u 0 2.001u 10n)
rdet int 0 50g
.ic v(int)=0.357
* the loop
xint int vreset rst hold hold_b avdd 0 tally_integrator
xcmp int vtrim cmp vbn vbp sleep sleep_b avdd 0 tally_comparator
xoneshot cmp rst vbn vbp sleep sleep_b avdd 0 tally_oneshot
cbridge rst 0 5f
xwire rst 0 cparasitic c=2f
ehalf half 0 vsup 0 0.5
.options method=gear reltol=1e-5
.control
set num_threads=1
save v(int) v(cmp) v(rst) v(half)
tran 0.2n 3800n
meas tran slow_start when v(rst)=v(half) rise=1
meas tran slow_end when v(rst)=v(half) fall=1
meas tran fast_start when v(rst)=v(half) rise=1 from=2u
meas tran fast_end when v(rst)=v(half) fall=1 from=2u
* rising edges of rst and cmp: before 2 us, and within 600 ns of the fast crossing, less than a packet
let last = length(time) - 1
let stamp = time[1,last]
let high = v(rst) gt v(half)
let rising = (high[1,last] - high[0,last-1]) gt 0
let pulses_slow = mean(rising * (stamp lt 2u)) * last
let pulses_fast = mean(rising * (stamp gt 2u) * (stamp lt fast_start + 600n)) * last
let pulses = pulses_slow
if pulses_fast ne 1
  let pulses = pulses_fast
end
let high = v(cmp) gt v(half)
let rising = (high[1,last] - high[0,last-1]) gt 0
let cmp_edges_slow = mean(rising * (stamp lt 2u)) * last
let pulse_slow_ns = (slow_end - slow_start) * 1e9
let pulse_ns = (fast_end - fast_start) * 1e9
echo "pulses_slow = $&pulses_slow"
echo "pulses_fast = $&pulses_fast"
echo "pulses = $&pulses"
echo "cmp_edges_slow = $&cmp_edges_slow"
echo "pulse_slow_ns = $&pulse_slow_ns"
echo "pulse_ns = $&pulse_ns"
.endc
.end
