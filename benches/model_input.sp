model input: the detector pin's level at 0.1 and 10 nA and the node's leakage over the ramp, in counting
xinput det iref int vreset vb vbc run run_b cal cal_b avdd 0 tally_input
xbias ibias vb vbc vbn vbp sleep sleep_b avdd 0 tally_bias
xintegrator int vreset rst hold hold_b avdd 0 tally_integrator
xcomparator int threshold out vbn vbp sleep sleep_b avdd 0 tally_comparator

* supplies and references with their source impedance
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 2
vvreset vreset_source 0 0.85
rvreset vreset_source vreset 100
cvreset vreset 0 10p
vbias_rail bias_rail 0 {vdd}
ibias bias_rail ibias 20n
rbias bias_rail ibias 10G
vthreshold threshold 0 0.35

* detector diode; the reference is switched out in counting and its pin floats on the line
idet det 0 0.1n
cdet det 0 1p
rdet det 0 50g
ciref iref 0 0.2p
riref iref 0 100g

* counting: run high, cal low, node held by a source
vrun run 0 {vdd}
vrun_b run_b 0 0
vcal cal 0 0
vcal_b cal_b 0 {vdd}
vsleep sleep 0 0
vsleep_b sleep_b 0 {vdd}
vrst rst 0 0
vhold hold 0 0
vhold_b hold_b 0 {vdd}
vint int 0 0.85

* currents of a few pA need tight tolerances and a small gmin, as in input_leakage
.options abstol=1e-16 reltol=1e-5 vntol=1e-9 gmin=1e-15
.control
set num_threads=1
* the signed node current other than the detector's and its shunt's, trapezoidal mean over the ramp
dc vint 0.85 0.275 -0.02875
let signed = -i(vint) - 0.1e-9 - v(det) / 50e9
let points = length(signed)
let leakage_a = (mean(signed) * points - (signed[0] + signed[points - 1]) / 2) / (points - 1)
let level = v(det)
let pin_0n1_v = (mean(level) * points - (level[0] + level[points - 1]) / 2) / (points - 1)
echo "leakage_a = $&leakage_a"
echo "pin_0n1_v = $&pin_0n1_v"
alter idet dc = 10e-9
dc vint 0.85 0.275 -0.02875
let level = v(det)
let points = length(level)
let pin_10n_v = (mean(level) * points - (level[0] + level[points - 1]) / 2) / (points - 1)
echo "pin_10n_v = $&pin_10n_v"
.endc
.end
