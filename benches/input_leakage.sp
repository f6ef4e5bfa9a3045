input stage and reset switch: node leakage in counting at 0.5 nA, and the detector pin over current
xdut det iref int vreset vb run run_b cal cal_b avdd 0 tally_input
xbias ibias vb vbn vbp sleep sleep_b avdd 0 tally_bias
xintegrator int vreset rst hold hold_b avdd 0 tally_integrator
* supplies and references
vdd supply 0 {vdd}
rdd supply avdd 10
vres reset_source 0 1.05
rres reset_source vreset 100
cres vreset 0 10p
iib 0 ibias 20n
rib ibias 0 10g
* detector diode and reference pin
idet det 0 0.5n
cdet det 0 1p
rdet det 0 50g
iiref iref 0 10n
ciref iref 0 1p
riref iref 0 100g
* counting: run high, cal low
vrun run 0 {vdd}
vrun_b run_b 0 0
vcal cal 0 0
vcal_b cal_b 0 {vdd}
vsleep sleep 0 0
vrst rst 0 0
vhold hold 0 0
vhold_b hold_b 0 {vdd}
vsleep_b sleep_b 0 {vdd}
* node held by a source
vint int 0 0.75
* thermal voltage, for the figure in UT
bthermal thermal 0 v = 8.617e-5 * (temper + 273.15)
rthermal thermal 0 1meg
.control
set num_threads=1
* leakage over the node range; the detector's own shunt is taken out, it has its own budget
dc vint 0.5 1.0 0.25
let drawn = -i(vint)
let shunt = v(det) / 50e9
let leak = 1e12 * abs(drawn - 0.5e-9 - shunt)
let total = 1e12 * abs(drawn - 0.5e-9)
let leak_pa = vecmax(leak)
let signed = 1e12 * (drawn - 0.5e-9 - shunt)
let leak_mean_pa = (signed[0] + 4 * signed[1] + signed[2]) / 6
let total_pa = vecmax(total)
let shunt_pa = 1e12 * vecmax(shunt)
echo "leak_pa = $&leak_pa"
echo "leak_mean_pa = $&leak_mean_pa"
let leak_ramp_pa = abs(leak_mean_pa)
echo "leak_ramp_pa = $&leak_ramp_pa"
echo "total_pa = $&total_pa"
echo "shunt_pa = $&shunt_pa"
print leak total
* detector pin over current, node at 0.75 V
alter vint dc = 0.75
alter idet dc = 0.5e-9
op
let vdet_0n5_mv = 1000 * v(det)
echo "vdet_0n5_mv = $&vdet_0n5_mv"
alter idet dc = 2e-9
op
let vdet_2n_mv = 1000 * v(det)
echo "vdet_2n_mv = $&vdet_2n_mv"
alter idet dc = 10e-9
op
let vdet_10n_mv = 1000 * v(det)
echo "vdet_10n_mv = $&vdet_10n_mv"
* drain sensitivity of the pin at 10 nA, node from 1.0 to 0.5 V
alter vint dc = 1.0
op
let vdet_high = 1000 * v(det)
set high = $&vdet_high
alter vint dc = 0.5
op
let det_slope_mv = 1000 * v(det) - $high
echo "det_slope_mv = $&det_slope_mv"
* headroom at 0.1 nA with the node at its lowest
alter vint dc = 0.46
alter idet dc = 0.1e-9
op
let di_vds_ut = (v(xdut.det_x) - v(det)) / v(thermal)
let cascode_vds_mv = 1000 * (v(xdut.det_c) - v(xdut.det_x))
let stack_mv = 1000 * (v(xdut.det_c) - v(det))
echo "di_vds_ut = $&di_vds_ut"
echo "cascode_vds_mv = $&cascode_vds_mv"
echo "stack_mv = $&stack_mv"
* headroom at 10 nA with the node at its lowest
alter idet dc = 10e-9
op
let stack_10n_mv = 1000 * (v(xdut.det_c) - v(det))
let di_vds_10n_ut = (v(xdut.det_x) - v(det)) / v(thermal)
echo "stack_10n_mv = $&stack_10n_mv"
echo "di_vds_10n_ut = $&di_vds_10n_ut"
.endc
.end
