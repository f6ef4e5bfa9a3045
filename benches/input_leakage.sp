input stage, integrator and comparator: node leakage and capacitance in counting, pin drain sensitivity and DI headroom
xdut det iref int vreset vb vbc run run_b cal cal_b avdd 0 tally_input
xbias ibias vb vbc vbn vbp sleep sleep_b avdd 0 tally_bias
xintegrator int vreset rst hold hold_b avdd 0 tally_integrator
xcomparator int threshold out cvbn cvbp sleep sleep_b avdd 0 tally_comparator
* supplies and references
vdd supply 0 {vdd}
rdd supply avdd 10
vres reset_source 0 0.85
rres reset_source vreset 100
cres vreset 0 10p
iib 0 ibias 20n
rib ibias 0 10g
* comparator bias from ideal 100 nA diodes, threshold at the low end of the trim range
ibn avdd cvbn 100n
xdn cvbn cvbn 0 0 sg13_lv_nmos w=1u l=2u
ibp cvbp 0 100n
xdp cvbp cvbp avdd avdd sg13_lv_pmos w=1u l=2u
vthreshold threshold 0 0.35
* detector diode; the reference is switched out in counting and its pin floats on the line
idet det 0 0.5n
cdet det 0 1p
rdet det 0 50g
ciref iref 0 0.2p
riref iref 0 100g
* counting: run high, cal low
vrun run 0 {vdd}
vrun_b run_b 0 0
vcal cal 0 0
vcal_b cal_b 0 {vdd}
vsleep sleep 0 0
vsleep_b sleep_b 0 {vdd}
vrst rst 0 0
vhold hold 0 0
vhold_b hold_b 0 {vdd}
* node held by a source
vint int 0 dc 0.85 ac 1
* thermal voltage, for the figures in UT
bthermal thermal 0 v = 8.617e-5 * (temper + 273.15)
rthermal thermal 0 1meg
* currents of a few pA and pin moves of a few uV need tight tolerances and a small gmin: with the
* default gmin a point that needed gmin stepping read the bias 10 pA short
.options abstol=1e-16 reltol=1e-5 vntol=1e-9 gmin=1e-15
.control
set num_threads=1
* leakage over the ramp at 0.5 nA, trapezoidal mean of the signed current; the detector's own shunt is taken out, it has its own budget
dc vint 0.85 0.275 -0.02875
let signed = 1e12 * (-i(vint) - 0.5e-9 - v(det) / 50e9)
let points = length(signed)
let leak_ramp_signed_pa = (mean(signed) * points - (signed[0] + signed[points - 1]) / 2) / (points - 1)
let leak_ramp_pa = abs(leak_ramp_signed_pa)
let leak_peak_pa = max(vecmax(signed), -vecmin(signed))
let leak_top_pa = signed[0]
let leak_bottom_pa = signed[points - 1]
echo "leak_ramp_signed_pa = $&leak_ramp_signed_pa"
echo "leak_ramp_pa = $&leak_ramp_pa"
echo "leak_peak_pa = $&leak_peak_pa"
echo "leak_top_pa = $&leak_top_pa"
echo "leak_bottom_pa = $&leak_bottom_pa"
let di_low = (v(xdut.det_x) - v(det)) / v(thermal)
let cascode_low = (v(xdut.det_c) - v(xdut.det_x)) / v(thermal)
let vdet_0n5_mv = 1000 * v(det)[0]
* drain sensitivity and headroom at 10 nA
alter idet dc = 10e-9
dc vint 0.85 0.275 -0.02875
let slope = 1000 * deriv(v(det))
let det_slope_mv_per_v = max(vecmax(slope), -vecmin(slope))
let di_high = (v(xdut.det_x) - v(det)) / v(thermal)
let cascode_high = (v(xdut.det_c) - v(xdut.det_x)) / v(thermal)
let di_vds_min_ut = min(vecmin(dc1.di_low), vecmin(di_high))
let cascode_vds_min_ut = min(vecmin(dc1.cascode_low), vecmin(cascode_high))
let vdet_10n_mv = 1000 * v(det)[0]
let det_move_mv = 1000 * (vecmax(v(det)) - vecmin(v(det)))
echo "det_slope_mv_per_v = $&det_slope_mv_per_v"
echo "det_move_mv = $&det_move_mv"
echo "di_vds_min_ut = $&di_vds_min_ut"
echo "cascode_vds_min_ut = $&cascode_vds_min_ut"
echo "vdet_0n5_mv = $&dc1.vdet_0n5_mv"
echo "vdet_10n_mv = $&vdet_10n_mv"
* node capacitance in counting at the top, middle and bottom of the ramp
alter vint dc = 0.85
ac lin 1 1meg 1meg
let node_top_ff = 1e15 * imag(-i(vint)) / (2 * pi * 1e6)
echo "node_top_ff = $&node_top_ff"
alter vint dc = 0.56
ac lin 1 1meg 1meg
let node_mid_ff = 1e15 * imag(-i(vint)) / (2 * pi * 1e6)
echo "node_mid_ff = $&node_mid_ff"
alter vint dc = 0.275
ac lin 1 1meg 1meg
let node_bottom_ff = 1e15 * imag(-i(vint)) / (2 * pi * 1e6)
echo "node_bottom_ff = $&node_bottom_ff"
.endc
.end
