pdcurrent: power-down in the dark, current of every source
.include $ROOT/spice/tally_frontend.spice
.include $ROOT/spice/tally_channel.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/reference.inc
xdut det iref ibias vreset vref clk en pd stop count17 count16 count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 ready trim4 trim3 trim2 trim1 trim0 avdd 0 tally_channel
.param iref=0
idet detector 0 0
ven en_source 0 0
vpd pd_source 0 {vdd}
vstop stop_source 0 0
.options method=gear reltol=1e-4

.control
set num_threads=1
save vavdd#branch vvreset#branch vvref#branch vbias_rail#branch
tran 5n 4u 0 5n
let iavdd = -i(vavdd)
let ivreset = -i(vvreset)
let ivref = -i(vvref)
let iibias = -i(vbias_rail)
set wr_singlescale
set wr_vecnames
wrdata pdcurrent.txt iavdd ivreset ivref iibias
.endc
.end
