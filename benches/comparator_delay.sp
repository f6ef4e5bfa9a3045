comparator delay for a 0.5 mV/ns ramp through vtrim, loaded by the one-shot
* bias references of the interface
vref vref 0 {vdd}
ibn vref vbn 100n
xdn vbn vbn 0 0 sg13_lv_nmos w=1u l=2u
ibp vbp 0 100n
xdp vbp vbp vref vref sg13_lv_pmos w=1u l=2u
* the comparator has a supply of its own, so that its current can be read
vdd vsup 0 {vdd}
rdd vsup avdd 10
vlogic vlogic 0 {vdd}
rlogic vlogic logic 10
vres vres 0 1.05
rres vres vreset 1k
vhold hold 0 {vdd}
vholdb hold_b 0 0
vsl sleep 0 pwl(0 0 400n 0 400.2n {vdd})
vslb sleep_b 0 pwl(0 {vdd} 400n {vdd} 400.2n 0)
* threshold from a ladder tap with its decoupling
vtap vtap 0 0.55
rtap vtap inn 150k
xdec inn 0 cap_cmim w=8u l=8u
* integration node: held at 1.05 V, then a ramp of -0.5 mV/ns through inn, a reset step and a step below inn
vbase base 0 0.55
vramp ramp base pwl(0 0.5 100n 0.5 110n 0.08 300n -0.015 301n 0.5 350n 0.5 351n -0.1)
rramp ramp inp 100k
xnode inp 0 cap_cmim w=3u l=3u
* comparator, loaded by the one-shot and its loads
xdut inp inn out vbn vbp sleep sleep_b avdd 0 tally_comparator
xoneshot out rst vbn vbp sleep sleep_b logic 0 tally_oneshot
xint node vreset rst hold hold_b logic 0 tally_integrator
cbridge rst 0 5f
xwire rst 0 cparasitic c=2f
* a twin without the one-shot gives the static trip point
vstatic static 0 0.55
xtwin static inn twin vbn vbp sleep sleep_b vref 0 tally_comparator
ehalf half 0 vsup 0 0.5
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(inn) v(out) v(half) v(static) v(twin) i(vdd)
dc vstatic 0.6 0.5 -0.0002
meas dc trip find v(static) when v(twin)=v(half) rise=1
let offset_mv = (trip - v(inn)[0]) * 1e3
echo "offset_mv = $&offset_mv"
tran 0.1n 700n
meas tran cross when v(inp)=v(inn) fall=1
meas tran fire when v(out)=v(half) rise=1
meas tran back when v(inp)=v(inn) rise=1
meas tran recover when v(out)=v(half) fall=1 from=300n
meas tran idle avg i(vdd) from=50n to=100n
meas tran asleep avg i(vdd) from=650n to=700n
meas tran out_asleep find v(out) at=700n
let delay_ns = (fire - cross) * 1e9
let recover_ns = (recover - back) * 1e9
let supply_ua = -idle * 1e6
let sleep_na = -asleep * 1e9
let dynamic_delay_ns = delay_ns + dc1.offset_mv / 0.5
echo "delay_ns = $&delay_ns"
echo "dynamic_delay_ns = $&dynamic_delay_ns"
echo "recover_ns = $&recover_ns"
echo "supply_ua = $&supply_ua"
echo "sleep_na = $&sleep_na"
echo "out_asleep = $&out_asleep"
alter vtap dc = 0.475
alter vbase dc = 0.475
tran 0.1n 350n
meas tran cross when v(inp)=v(inn) fall=1
meas tran fire when v(out)=v(half) rise=1
let delay_low_ns = (fire - cross) * 1e9
echo "delay_low_ns = $&delay_low_ns"
alter vtap dc = 0.625
alter vbase dc = 0.625
tran 0.1n 350n
meas tran cross when v(inp)=v(inn) fall=1
meas tran fire when v(out)=v(half) rise=1
let delay_high_ns = (fire - cross) * 1e9
echo "delay_high_ns = $&delay_high_ns"
.endc
.end
