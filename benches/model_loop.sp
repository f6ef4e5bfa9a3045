model loop: input stage, integrator, comparator, one-shot, trim dac held at a code and bias, counting 10 nA packets
.include $ROOT/spice/tally_frontend.spice
.include $ROOT/benches/supplies.inc
xbias ibias vb vbc vbn vbp sleep sleep_b avdd 0 tally_bias
xtrimdac vreset vref t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vtrim sleep sleep_b avdd 0 tally_trimdac
xfrontend det iref vreset vtrim vb vbc vbn vbp run run_b cal cal_b hold hold_b sleep sleep_b tick avdd 0 tally_frontend
xwire tick 0 cparasitic c=5f
idet detector 0 10n

* trim code lines, held at the code that the bench gives
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
vt4 t4_drive 0 {vdd*bit4}
vt3 t3_drive 0 {vdd*bit3}
vt2 t2_drive 0 {vdd*bit2}
vt1 t1_drive 0 {vdd*bit1}
vt0 t0_drive 0 {vdd*bit0}
vtb4 tb4_drive 0 {vdd*(1-bit4)}
vtb3 tb3_drive 0 {vdd*(1-bit3)}
vtb2 tb2_drive 0 {vdd*(1-bit2)}
vtb1 tb1_drive 0 {vdd*(1-bit1)}
vtb0 tb0_drive 0 {vdd*(1-bit0)}
rt4 t4_drive t4 2k
rt3 t3_drive t3 2k
rt2 t2_drive t2 2k
rt1 t1_drive t1 2k
rt0 t0_drive t0 2k
rtb4 tb4_drive tb4 2k
rtb3 tb3_drive tb3 2k
rtb2 tb2_drive tb2 2k
rtb1 tb1_drive tb1 2k
rtb0 tb0_drive tb0 2k

* counting, node held for the first 100 ns
vhigh high 0 {vdd}
rcal 0 cal 2k
rcal_b high cal_b 2k
rrun high run 2k
rrun_b 0 run_b 2k
rsleep 0 sleep 2k
rsleep_b high sleep_b 2k
vhold hold_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vhold_b hold_b_drive 0 pwl(0 0 100n 0 101n {vdd})
rhold hold_drive hold 2k
rhold_b hold_b_drive hold_b 2k
ven en_source 0 0
vpd pd_source 0 0
vstop stop_source 0 0

.options method=gear reltol=1e-5 trtol=1
.tran 5n {stop} 0 5n
.control
set num_threads=1
save v(tick) vsense#branch
run
let idet = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(tick) idet
.endc
.end
