bias block: levels in normal operation and current in power-down
xdut ibias vb vbn vbp sleep sleep_b avdd 0 tally_bias
* supplies and bias current
vdd supply 0 {vdd}
rdd supply avdd 10
iib 0 ibias 20n
rib ibias 0 10g
* control lines from the controller
vsleep sleep_drive 0 0
vsleep_b sleep_b_drive 0 {vdd}
rsleep sleep_drive sleep 1k
rsleep_b sleep_b_drive sleep_b 1k
* consumers: comparator and one-shot mirrors, drains held apart so their current is not counted
vloadn loadn 0 0.6
vloadp loadp 0 0.6
xn1 loadn vbn 0 0 sg13_lv_nmos w=1u l=2u
xp1 loadp vbp avdd avdd sg13_lv_pmos w=1u l=2u
.control
set num_threads=1
op
let vb_v = v(vb)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vbp_sg = v(avdd) - v(vbp)
let bias_ua = 1e6 * (-i(vdd) - i(vloadp) + 20e-9)
let loadn_ua = -1e6 * i(vloadn)
let loadp_ua = 1e6 * i(vloadp)
echo "vb = $&vb_v"
echo "vbn = $&vbn_v"
echo "vbp = $&vbp_v"
echo "vbp_sg = $&vbp_sg"
echo "bias_ua = $&bias_ua"
echo "loadn_ua = $&loadn_ua"
echo "loadp_ua = $&loadp_ua"
let level = v(supply)
alter vsleep dc = $&level
alter vsleep_b dc = 0
op
let sleep_na = 1e9 * (-i(vdd) - i(vloadp) + 20e-9)
let sleep_vbn = v(vbn)
let sleep_vbp = v(vbp)
let sleep_vb = v(vb)
echo "sleep_na = $&sleep_na"
echo "sleep_vb = $&sleep_vb"
echo "sleep_vbn = $&sleep_vbn"
echo "sleep_vbp = $&sleep_vbp"
.endc
.end
