loop: comparator, one-shot and integrator counting packets of a 10 nA ramp with the channel decks' solver settings
* bias references of the interface
vref vref 0 {vdd}
ibn vref vbn 100n
xdn vbn vbn 0 0 sg13_lv_nmos w=1u l=2u
ibp vbp 0 100n
xdp vbp vbp vref vref sg13_lv_pmos w=1u l=2u
* supplies and levels with their source impedance
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 2
vres reset_source 0 0.85
rres reset_source vreset 100
cres vreset 0 10p
vsl sleep 0 0
vslb sleep_b 0 {vdd}
* node held for the first 100 ns, so that the operating point exists
vhold hold_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vhold_b hold_b_drive 0 pwl(0 0 100n 0 101n {vdd})
rhold hold_drive hold 2k
rhold_b hold_b_drive hold_b 2k
* threshold from a ladder tap at mid code with its decoupling
vtap vtap 0 0.35
rtap vtap vtrim 150k
xdec vtrim 0 cap_cmim w=8u l=8u
* detector at 10 nA, with the node's share of the input stage wire
idet int 0 10n
xwint int 0 cparasitic c=1f
* the loop, rst loaded by the controller's bridge and its wire
xint int vreset rst hold hold_b avdd 0 tally_integrator
xcmp int vtrim cmp vbn vbp sleep sleep_b avdd 0 tally_comparator
xoneshot cmp rst vbn vbp sleep sleep_b avdd 0 tally_oneshot
cbridge rst 0 5f
xwire rst 0 cparasitic c=2f
ehalf half 0 avdd_source 0 0.5
* the channel decks run with trtol 1, which ngspice sets wherever an XSPICE device is present
.options method=gear reltol=1e-5 trtol=1
.control
set num_threads=1
save v(int) v(cmp) v(rst) v(half)
tran 5n 30u 0 5n
* a run that stops in the simulator ends early
let last = length(time) - 1
let finished_us = time[last] * 1e6
echo "finished_us = $&finished_us"
* rising edges of rst and cmp over the run, and the pulses of rst that ended in it
let stamp = time[1,last]
let high = v(rst) gt v(half)
let rising = (high[1,last] - high[0,last-1]) gt 0
let packets = floor(mean(rising) * last + 0.5)
echo "packets = $&packets"
let falling = (high[0,last-1] - high[1,last]) gt 0
let pulses = floor(mean(falling) * last + 0.5)
let high = v(cmp) gt v(half)
let rising = (high[1,last] - high[0,last-1]) gt 0
let cmp_edges = floor(mean(rising) * last + 0.5)
echo "cmp_edges = $&cmp_edges"
* each pulse that ended in the run: width, interval from the one before, 10 to 90 percent rise of cmp
let low = 0.1 * v(half)[0] * 2
let top = 0.9 * v(half)[0] * 2
let count = 0
let short_intervals = 0
let pulse_min_ns = 1e3
let pulse_max_ns = 0
let cmp_rise_ns = 0
let period_min_ns = 1e6
let period_max_ns = 0
let before = 0
while count < pulses
  let count = count + 1
  meas tran start when v(rst)=v(half) rise=$&count
  meas tran end when v(rst)=v(half) fall=$&count
  meas tran edge trig v(cmp) val=$&low rise=$&count targ v(cmp) val=$&top rise=$&count
  let width = (end - start) * 1e9
  if width < pulse_min_ns
    let pulse_min_ns = width
  end
  if width > pulse_max_ns
    let pulse_max_ns = width
  end
  if edge * 1e9 > cmp_rise_ns
    let cmp_rise_ns = edge * 1e9
  end
  if count > 1
    let interval = (start - before) * 1e9
    if interval < 110
      let short_intervals = short_intervals + 1
    end
    if count > 2
      if interval < period_min_ns
        let period_min_ns = interval
      end
      if interval > period_max_ns
        let period_max_ns = interval
      end
    end
  end
  let before = start
end
echo "short_intervals = $&short_intervals"
echo "pulse_min_ns = $&pulse_min_ns"
echo "pulse_max_ns = $&pulse_max_ns"
echo "cmp_rise_ns = $&cmp_rise_ns"
echo "period_min_ns = $&period_min_ns"
echo "period_max_ns = $&period_max_ns"
.endc
.end
