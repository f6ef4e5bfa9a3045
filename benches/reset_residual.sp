reset residual: the front end counting 10 nA packets, the node read against VRESET where each reset pulse ends
.include $ROOT/spice/tally_frontend.spice
* front end and bias block as in tally_channel
xfrontend det iref vreset vtrim vb vbc vbn vbp run run_b cal cal_b hold hold_b sleep sleep_b tick avdd 0 tally_frontend
xbias ibias vb vbc vbn vbp sleep sleep_b avdd 0 tally_bias
* supplies and references with their source impedance, as in the channel decks
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 2
vvreset vreset_source 0 0.85
rvreset vreset_source vreset 100
cvreset vreset 0 10p
vbias_rail bias_rail 0 {vdd}
ibias bias_rail ibias 20n
rbias bias_rail ibias 10G
* detector at 10 nA on its pin; the reference line idle, as in counting
idet det 0 10n
cdet det 0 1p
rdet det 0 50G
ciref iref 0 0.2p
riref iref 0 100G
* threshold at trim code 4, the lowest that the trim margin allows, so the deepest ramp that a
* calibrated channel resets from
vtap vtap 0 0.2944
rtap vtap vtrim 150k
xdec vtrim 0 cap_cmim w=8u l=8u
* counting; the node is held at VRESET until 50 ns, so that the operating point exists
vrun run 0 {vdd}
vrun_b run_b 0 0
vcal cal 0 0
vcal_b cal_b 0 {vdd}
vsleep sleep 0 0
vsleep_b sleep_b 0 {vdd}
vhold hold_drive 0 pwl(0 {vdd} 50n {vdd} 51n 0)
vhold_b hold_b_drive 0 pwl(0 0 50n 0 51n {vdd})
rhold hold_drive hold 2k
rhold_b hold_b_drive hold_b 2k
* the tick route to the controller, as in tally_channel
xwire_tick tick 0 cparasitic c=5f
ehalf half 0 avdd_source 0 0.5
.options method=gear reltol=1e-5 trtol=1
.control
set num_threads=1
save v(xfrontend.int) v(vreset) v(tick) v(half)
tran 5n 4.6u 0 5n
* each pulse that ended in the run: its width, and VRESET less the node where tick falls
let last = length(time) - 1
let high = v(tick) gt v(half)
let falling = (high[0,last-1] - high[1,last]) gt 0
let pulses = floor(mean(falling) * last + 0.5)
echo "pulses = $&pulses"
let count = 0
let missed = 0
let pulse_min_ns = 1e3
let pulse_max_ns = -1e3
let reset_residual_mv = -1e3
while count < pulses
  let count = count + 1
  * a failed meas keeps the value it had, so each starts from a value that no run gives
  let start = -1
  let node_end = -1
  let vreset_end = -1
  let finish = -1
  meas tran start when v(tick)=v(half) rise=$&count
  meas tran node_end find v(xfrontend.int) when v(tick)=v(half) fall=$&count
  meas tran vreset_end find v(vreset) when v(tick)=v(half) fall=$&count
  meas tran finish when v(tick)=v(half) fall=$&count
  if start < 0 or finish < 0 or node_end < 0 or vreset_end < 0
    let missed = missed + 1
  else
    let pulse_min_ns = min(pulse_min_ns, (finish - start) * 1e9)
    let pulse_max_ns = max(pulse_max_ns, (finish - start) * 1e9)
    let reset_residual_mv = max(reset_residual_mv, 1000 * (vreset_end - node_end))
  end
end
* a run with fewer than three whole pulses or a failed meas gives no figure
if pulses < 3 or missed > 0
  echo "pulse_min_ns = failed"
  echo "pulse_max_ns = failed"
  echo "reset_residual_mv = failed"
else
  echo "pulse_min_ns = $&pulse_min_ns"
  echo "pulse_max_ns = $&pulse_max_ns"
  echo "reset_residual_mv = $&reset_residual_mv"
end
.endc
.end
