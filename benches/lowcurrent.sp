lowcurrent: calibration, packets at 0.5 nA, then at 10 nA after the detector settles
.include $ROOT/spice/tally_frontend.spice
.include $ROOT/spice/tally_channel.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/reference.inc
xdut det iref ibias vreset vref clk en pd stop count17 count16 count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 ready trim4 trim3 trim2 trim1 trim0 avdd 0 tally_channel
.param iref=10n
* 0.5 nA, then 10 nA; the 10 nA packets are counted once the detector pin has settled
idet detector 0 pwl(0 0.5n 186u 0.5n 186.001u 10n)
ven en_source 0 pwl(0 0 1u 0 1.0002u {vdd})
vpd pd_source 0 0
vstop stop_source 0 0
.options method=gear reltol=1e-5

.control
set num_threads=1
save en ready xdut.tick vsense#branch
* the 0.5 nA ramps take a 20 ns step; in the 10 nA packets the tolerance, not this limit, sets it
tran 5n 229u 0 20n
let rst = v(xdut.tick)
let idet = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata lowcurrent.txt v(en) rst v(ready) idet
.endc
.end
