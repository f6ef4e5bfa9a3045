channel: enable, calibration and a 20 us frame at 10 nA
.include $ROOT/spice/tally_frontend.spice
.include $ROOT/spice/tally_channel.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/reference.inc
xdut det iref ibias vreset vref clk en pd stop count17 count16 count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 ready trim4 trim3 trim2 trim1 trim0 avdd 0 tally_channel
.param iref=10n
idet detector 0 10n
ven en_source 0 pwl(0 0 1u 0 1.0002u {vdd})
vpd pd_source 0 0
* frame stops 20 us apart, after the longest search (54.1 us from the enable)
vstop stop_source 0 pulse(0 {vdd} 57u 200p 200p 100n 20u)
.options method=gear reltol=1e-5

.control
set num_threads=1
save en stop ready xdut.tick vsense#branch avdd_source vreset_source vref_source bias_rail vavdd#branch vvreset#branch vvref#branch vbias_rail#branch count17 count16 count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 trim4 trim3 trim2 trim1 trim0
tran 5n 78u 0 5n
let vdd = v(avdd_source)
let rst = v(xdut.tick)
let idet = i(vsense)
let count = (131072*v(count17) + 65536*v(count16) + 32768*v(count15) + 16384*v(count14) + 8192*v(count13) + 4096*v(count12) + 2048*v(count11) + 1024*v(count10) + 512*v(count9) + 256*v(count8) + 128*v(count7) + 64*v(count6) + 32*v(count5) + 16*v(count4) + 8*v(count3) + 4*v(count2) + 2*v(count1) + 1*v(count0))/vdd
let trim = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + 1*v(trim0))/vdd
let power = v(avdd_source)*(-i(vavdd)) + v(vreset_source)*(-i(vvreset)) + v(vref_source)*(-i(vvref)) + v(bias_rail)*(-i(vbias_rail))
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(en) v(stop) rst v(ready) count trim power idet
.endc
.end
