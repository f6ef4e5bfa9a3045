startup: supply, references and IBIAS from zero, enable 250 us after they are up, calibration and a 20 us frame at 10 nA
.include $ROOT/spice/tally_frontend.spice
.include $ROOT/spice/tally_channel.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/reference.inc
xdut det iref ibias vreset vref clk en pd stop count17 count16 count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 ready trim4 trim3 trim2 trim1 trim0 avdd 0 tally_channel
.param iref=10n
idet detector 0 10n
ven en_source 0 pwl(0 0 251u 0 251.0002u {vdd})
vpd pd_source 0 0
* frame stops 20 us apart, 56 us after the enable as in the channel bench
vstop stop_source 0 pulse(0 {vdd} 307u 200p 200p 100n 20u)
.csparam vdd={vdd}
.options method=gear reltol=1e-5

.control
set num_threads=1
* ramp from zero in 1 us
alter @vavdd[pwl] = [ 0 0 1u $&vdd ]
alter @vbias_rail[pwl] = [ 0 0 1u $&vdd ]
alter @ibias[pwl] = [ 0 0 1u 20n ]
alter @vvreset[pwl] = [ 0 0 1u 0.85 ]
alter @vvref[pwl] = [ 0 0 1u 0.275 ]
save en stop ready xdut.tick xdut.vb vsense#branch avdd_source vreset_source vref_source bias_rail vavdd#branch vvreset#branch vvref#branch vbias_rail#branch count17 count16 count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 trim4 trim3 trim2 trim1 trim0
tran 5n 328u 0 5n uic
* vb within 1 mV of its final level; its tail then moves the reference pin by about 0.05 mV/us,
* which draws 0.1 % of the reference into the pin's 0.2 pF
meas tran vb_final find v(xdut.vb) at=328u
let error = abs(v(xdut.vb) - vb_final)
let outside = time * (error gt 1e-3)
let vb_settle_us = 1e6 * vecmax(outside) - 1
echo "vb_settle_us = $&vb_settle_us"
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
