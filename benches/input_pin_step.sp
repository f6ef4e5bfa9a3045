input stage: pin excursions at the cal and run edges, and the reference pin settling when the reference is switched in
xdut det iref int vreset vb vbc run run_b cal cal_b avdd 0 tally_input
xbias ibias vb vbc vbn vbp sleep sleep_b avdd 0 tally_bias
xintegrator int vreset rst hold hold_b avdd 0 tally_integrator
* supplies and references
vdd supply 0 {vdd}
rdd supply avdd 10
vres reset_source 0 0.85
rres reset_source vreset 100
cres vreset 0 10p
iib 0 ibias 20n
rib ibias 0 10g
* detector diode at 10 nA and the reference line
idet det 0 10n
cdet det 0 1p
rdet det 0 50g
iiref iref 0 10n
ciref iref 0 0.2p
riref iref 0 100g
* the node is held at VRESET through the reset switch, as in the channel at both edges
vrst rst 0 0
vhold hold 0 {vdd}
vhold_b hold_b 0 0
* cal high from 2 to 12 us, then run high from 14 us, edges of 200 ps through 1 kOhm
vcal cal_drive 0 pulse(0 {vdd} 2u 200p 200p 10u 100u)
vcal_b cal_b_drive 0 pulse({vdd} 0 2u 200p 200p 10u 100u)
vrun run_drive 0 pulse(0 {vdd} 14u 200p 200p 100u 200u)
vrun_b run_b_drive 0 pulse({vdd} 0 14u 200p 200p 100u 200u)
rcal cal_drive cal 1k
rcal_b cal_b_drive cal_b 1k
rrun run_drive run 1k
rrun_b run_b_drive run_b 1k
vsleep sleep 0 0
vsleep_b sleep_b 0 {vdd}
* a second integrator, its node at 0.27 V, reset by the shortest pulse (3 ns) at 1 us; 8 fF stands
* for the switches, the comparator input and the wire
xsecond second vreset second_rst 0 second_hold_b avdd 0 tally_integrator
vsecond_rst second_rst 0 pulse(0 {vdd} 1u 100p 100p 2.9n 100u)
vsecond_hold_b second_hold_b 0 {vdd}
csecond second 0 8f
.ic v(second)=0.27
.options method=gear reltol=1e-5
.control
set num_threads=1
save v(iref) v(det) v(vb) v(vbc) v(int) v(second)
* the pins start from the operating point, which is their settled state; 2 us of quiet shows it
tran 1n 24u 0 20n
meas tran iref_0 find v(iref) at=1.9u
meas tran iref_hi max v(iref) from=2u to=12u
meas tran iref_lo min v(iref) from=2u to=12u
meas tran det_0 find v(det) at=13.9u
meas tran det_hi max v(det) from=14u to=24u
meas tran det_lo min v(det) from=14u to=24u
meas tran vb_0 find v(vb) at=13.9u
meas tran vb_hi max v(vb) from=14u to=24u
meas tran vb_lo min v(vb) from=14u to=24u
meas tran iref_start find v(iref) at=0.1u
let iref_step_mv = 1000 * max(iref_hi - iref_0, iref_0 - iref_lo)
let det_step_mv = 1000 * max(det_hi - det_0, det_0 - det_lo)
let vb_step_mv = 1000 * max(vb_hi - vb_0, vb_0 - vb_lo)
let iref_drift_mv = 1000 * abs(iref_0 - iref_start)
echo "iref_step_mv = $&iref_step_mv"
echo "det_step_mv = $&det_step_mv"
echo "vb_step_mv = $&vb_step_mv"
echo "iref_drift_mv = $&iref_drift_mv"
meas tran second_end find v(second) at=1.003u
meas tran second_after find v(second) at=1.05u
let reset_short_mv = 1000 * (0.85 - second_end)
let reset_residual_mv = 1000 * (0.85 - second_after)
echo "reset_short_mv = $&reset_short_mv"
echo "reset_residual_mv = $&reset_residual_mv"
* the reference switched in at the cal edge, its pin floating on the line before
alter @iiref[pulse] = [ 0 10n 2u 5n 5n 100u 200u ]
tran 1n 44u 0 20n
meas tran iref_float find v(iref) at=1.9u
meas tran iref_trial find v(iref) at=14.3u
meas tran iref_final find v(iref) at=42u
let ref_settle_mv = 1000 * abs(iref_trial - iref_final)
let error = abs(v(iref) - iref_final)
let outside = time * (error gt 50e-6)
let ref_settle_us = 1e6 * (vecmax(outside) - 2e-6)
let ref_float_mv = 1000 * iref_float
let ref_final_mv = 1000 * iref_final
echo "ref_float_mv = $&ref_float_mv"
echo "ref_final_mv = $&ref_final_mv"
echo "ref_settle_mv = $&ref_settle_mv"
echo "ref_settle_us = $&ref_settle_us"
.endc
.end
