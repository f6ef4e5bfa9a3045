input stage: pin excursions at the cal and run edges
xdut det iref int vreset vb run run_b cal cal_b avdd 0 tally_input
xbias ibias vb vbn vbp sleep sleep_b avdd 0 tally_bias
* supplies and references
vdd supply 0 {vdd}
rdd supply avdd 10
vres reset_source 0 1.05
rres reset_source vreset 100
cres vreset 0 10p
iib 0 ibias 20n
rib ibias 0 10g
* detector diode and reference pin at 10 nA
idet det 0 10n
cdet det 0 1p
rdet det 0 50g
iiref iref 0 10n
ciref iref 0 1p
riref iref 0 100g
* node held through a resistance, with the integrator's capacitor; in the channel it is held at 1.05 V at both edges
.param hold = 1.05
vint int_source 0 {hold}
rint int_source int 10k
xcint int 0 cap_cmim w=3.1u l=3.1u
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
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(iref) v(det) v(vb) v(int)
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
.endc
.end
