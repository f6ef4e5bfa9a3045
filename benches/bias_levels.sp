bias block: levels in normal operation, current in power-down and the kick of vb and vbc when sleep toggles
xdut ibias vb vbc vbn vbp sleep sleep_b avdd 0 tally_bias
* supplies and bias current
vdd supply 0 {vdd}
rdd supply avdd 10
iib 0 ibias 20n
rib ibias 0 10g
* control lines from the controller, 1 ns edges through 1 kOhm
vsleep sleep_drive 0 pwl(0 0 2u 0 2.001u {vdd} 6u {vdd} 6.001u 0)
vsleep_b sleep_b_drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 6u 0 6.001u {vdd})
rsleep sleep_drive sleep 1k
rsleep_b sleep_b_drive sleep_b 1k
* consumers: comparator and one-shot mirrors, drains held apart so their current is not counted
vloadn loadn 0 0.6
vloadp loadp 0 0.6
xn1 loadn vbn 0 0 sg13_lv_nmos w=1u l=2u
xp1 loadp vbp avdd avdd sg13_lv_pmos w=1u l=2u
.options abstol=1e-15 gmin=1e-15
.control
set num_threads=1
op
let vb_v = v(vb)
let vbc_v = v(vbc)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vbp_sg = v(avdd) - v(vbp)
let ibias_v = v(ibias)
let ibias_headroom = v(avdd) - v(ibias)
let bias_ua = 1e6 * (-i(vdd) - i(vloadp) + 20e-9)
let loadn_ua = -1e6 * i(vloadn)
let loadp_ua = 1e6 * i(vloadp)
echo "vb = $&vb_v"
echo "vbc = $&vbc_v"
echo "vbn = $&vbn_v"
echo "vbp = $&vbp_v"
echo "vbp_sg = $&vbp_sg"
echo "ibias_v = $&ibias_v"
echo "ibias_headroom = $&ibias_headroom"
echo "bias_ua = $&bias_ua"
echo "loadn_ua = $&loadn_ua"
echo "loadp_ua = $&loadp_ua"
* power-down
let level = v(supply)
set level = $&level
alter vsleep dc = $level
alter vsleep_b dc = 0
op
let sleep_na = 1e9 * (-i(vdd) - i(vloadp) + 20e-9)
let sleep_vb = v(vb)
let sleep_vbc = v(vbc)
let sleep_vbn = v(vbn)
let sleep_vbp = v(vbp)
echo "sleep_na = $&sleep_na"
echo "sleep_vb = $&sleep_vb"
echo "sleep_vbc = $&sleep_vbc"
echo "sleep_vbn = $&sleep_vbn"
echo "sleep_vbp = $&sleep_vbp"
* kick: sleep rises at 2 us and falls at 6 us
alter vsleep dc = 0
alter vsleep_b dc = $level
save v(vb) v(vbc) v(vbn) v(vbp)
tran 1n 10u 0 20n
meas tran vb_0 find v(vb) at=1.9u
meas tran vb_hi max v(vb) from=2u to=10u
meas tran vb_lo min v(vb) from=2u to=10u
meas tran vbc_0 find v(vbc) at=1.9u
meas tran vbc_hi max v(vbc) from=2u to=10u
meas tran vbc_lo min v(vbc) from=2u to=10u
let vb_kick_mv = 1000 * max(vb_hi - vb_0, vb_0 - vb_lo)
let vbc_kick_mv = 1000 * max(vbc_hi - vbc_0, vbc_0 - vbc_lo)
echo "vb_kick_mv = $&vb_kick_mv"
echo "vbc_kick_mv = $&vbc_kick_mv"
.endc
.end
