wake: calibration, steady packets, power-down and wake at 10 nA
.include $ROOT/spice/tally_frontend.spice
.include $ROOT/spice/tally_channel.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/reference.inc
xdut det iref ibias vreset vref clk en pd stop count17 count16 count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 ready trim4 trim3 trim2 trim1 trim0 avdd 0 tally_channel
.param iref=10n
idet detector 0 10n
ven en_source 0 pwl(0 0 1u 0 1.0002u {vdd})
vpd pd_source 0 pwl(0 0 64u 0 64.0002u {vdd} 67u {vdd} 67.0002u 0)
vstop stop_source 0 0
* at fast_hot the sleep edge of the wake stops a run with reltol 1e-5 ('timestep too small'), as in pdcurrent
.options method=gear reltol=1e-4

.control
set num_threads=1
save avdd_source pd ready xdut.tick xdut.line_hold trim4 trim3 trim2 trim1 trim0
tran 5n 71u 0 5n
let vdd = v(avdd_source)
let rst = v(xdut.tick)
let hold = v(xdut.line_hold)
let trim = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + 1*v(trim0))/vdd
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd) rst v(ready) hold trim
.endc
.end
