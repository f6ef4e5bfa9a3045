comparator delay for a 0.5 mV/ns ramp from VRESET through vtrim, loaded by the one-shot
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
vres vres 0 0.85
rres vres vreset 1k
vhold hold 0 {vdd}
vholdb hold_b 0 0
vsl sleep 0 pwl(0 0 1300n 0 1300.2n {vdd})
vslb sleep_b 0 pwl(0 {vdd} 1300n {vdd} 1300.2n 0)
* threshold from a ladder tap with its decoupling: mid code, then codes 0 and 31
.param vt=0.35
vtap vtap 0 {vt}
rtap vtap inn 150k
xdec inn 0 cap_cmim w=8u l=8u
* integration node: held at VRESET, a ramp of -0.5 mV/ns to 15 mV below inn, then back to VRESET
vramp ramp 0 pwl(0 0.85 100n 0.85 {100n + (0.865 - vt) * 2u} {vt - 0.015} {101n + (0.865 - vt) * 2u} 0.85)
rramp ramp inp 100k
xnode inp 0 cap_cmim w=3u l=3u
* comparator, loaded by the one-shot and its loads
xdut inp inn out vbn vbp sleep sleep_b avdd 0 tally_comparator
xoneshot out rst vbn vbp sleep sleep_b logic 0 tally_oneshot
xint node vreset rst hold hold_b logic 0 tally_integrator
cbridge rst 0 5f
xwire rst 0 cparasitic c=2f
* a twin without the one-shot gives the static trip point
vstatic static 0 {vt}
xtwin static inn twin vbn vbp sleep sleep_b vref 0 tally_comparator
ehalf half 0 vsup 0 0.5
.options method=gear reltol=1e-5
.control
set num_threads=1
save v(inp) v(inn) v(out) v(half) v(static) v(twin) i(vdd)
* mid code
dc vstatic 0.38 0.32 -0.0001
meas dc trip find v(static) when v(twin)=v(half) rise=1
let offset_mv = (trip - v(inn)[0]) * 1e3
echo "offset_mv = $&offset_mv"
set offset_value = "$&offset_mv"
* sleep current is read 1.9 us after sleep: opening the tail cut kicks vbp through the tail's drain, and the ideal 100 nA reference takes about a microsecond to recover
tran 0.1n 3300n 0 1n
meas tran cross when v(inp)=v(inn) fall=1
meas tran fire when v(out)=v(half) rise=1
meas tran back when v(inp)=v(inn) rise=1
meas tran recover when v(out)=v(half) fall=1 from=1000n
meas tran idle avg i(vdd) from=50n to=100n
meas tran asleep avg i(vdd) from=3200n to=3300n
meas tran out_asleep find v(out) at=3300n
let delay_ns = (fire - cross) * 1e9
let recover_ns = (recover - back) * 1e9
let supply_ua = -idle * 1e6
let sleep_na = -asleep * 1e9
let dynamic_delay_ns = delay_ns + $offset_value / 0.5
echo "delay_ns = $&delay_ns"
echo "dynamic_delay_ns = $&dynamic_delay_ns"
echo "recover_ns = $&recover_ns"
echo "supply_ua = $&supply_ua"
echo "sleep_na = $&sleep_na"
echo "out_asleep = $&out_asleep"
* code 0
alterparam vt=0.275
reset
dc vstatic 0.305 0.245 -0.0001
meas dc trip find v(static) when v(twin)=v(half) rise=1
let offset_low_mv = (trip - v(inn)[0]) * 1e3
echo "offset_low_mv = $&offset_low_mv"
set offset_value = "$&offset_low_mv"
tran 0.1n 1300n 0 1n
meas tran cross when v(inp)=v(inn) fall=1
meas tran fire when v(out)=v(half) rise=1
let delay_low_ns = (fire - cross) * 1e9
let lag_low_ns = delay_low_ns + $offset_value / 0.5
echo "delay_low_ns = $&delay_low_ns"
echo "lag_low_ns = $&lag_low_ns"
* code 31
alterparam vt=0.425
reset
dc vstatic 0.455 0.395 -0.0001
meas dc trip find v(static) when v(twin)=v(half) rise=1
let offset_high_mv = (trip - v(inn)[0]) * 1e3
echo "offset_high_mv = $&offset_high_mv"
set offset_value = "$&offset_high_mv"
tran 0.1n 1300n 0 1n
meas tran cross when v(inp)=v(inn) fall=1
meas tran fire when v(out)=v(half) rise=1
let delay_high_ns = (fire - cross) * 1e9
let lag_high_ns = delay_high_ns + $offset_value / 0.5
echo "delay_high_ns = $&delay_high_ns"
echo "lag_high_ns = $&lag_high_ns"
.endc
.end
