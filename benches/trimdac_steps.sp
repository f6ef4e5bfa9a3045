trim dac: tap voltage over every code, ladder current, sleep
xdut vreset vref t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vtrim sleep sleep_b avdd 0 tally_trimdac
xload vtrim 0 cparasitic c=3f

* references as the channel bench has them
vavdd avdd 0 {vdd}
vvreset vreset_source 0 0.85
rvreset vreset_source vreset 100
cvreset vreset 0 10p
vvref vref_source 0 0.275
rvref vref_source vref 100
cvref vref 0 10p

* code counts up one step a microsecond
.param step=1u edge=200p
vt0 t0 0 pulse(0 {vdd} {step} {edge} {edge} {step-edge} {2*step})
vt1 t1 0 pulse(0 {vdd} {2*step} {edge} {edge} {2*step-edge} {4*step})
vt2 t2 0 pulse(0 {vdd} {4*step} {edge} {edge} {4*step-edge} {8*step})
vt3 t3 0 pulse(0 {vdd} {8*step} {edge} {edge} {8*step-edge} {16*step})
vt4 t4 0 pulse(0 {vdd} {16*step} {edge} {edge} {16*step-edge} {32*step})
vtb0 tb0 0 pulse({vdd} 0 {step} {edge} {edge} {step-edge} {2*step})
vtb1 tb1 0 pulse({vdd} 0 {2*step} {edge} {edge} {2*step-edge} {4*step})
vtb2 tb2 0 pulse({vdd} 0 {4*step} {edge} {edge} {4*step-edge} {8*step})
vtb3 tb3 0 pulse({vdd} 0 {8*step} {edge} {edge} {8*step-edge} {16*step})
vtb4 tb4 0 pulse({vdd} 0 {16*step} {edge} {edge} {16*step-edge} {32*step})
vsleep sleep 0 pwl(0 0 32u 0 {32u+edge} {vdd})
vsleep_b sleep_b 0 pwl(0 {vdd} 32u {vdd} {32u+edge} 0)

.control
set num_threads=1
tran 2n 34u
let taps = vector(32)
let code = 0
while code < 32
  let when = (code + 1) * 1u - 5n
  meas tran tap find v(vtrim) at=$&when
  let taps[code] = tap
  let code = code + 1
end
let steps = taps[1,31] - taps[0,30]
let step_min_mv = 1000 * vecmin(steps)
let step_max_mv = 1000 * vecmax(steps)
let code0_v = taps[0]
let code31_v = taps[31]
meas tran ladder avg i(vvreset) from=20u to=31u
meas tran asleep avg i(vvreset) from=33u to=34u
let ladder_ua = -1e6 * ladder
let sleep_na = 1e9 * abs(asleep)
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "code0_v = $&code0_v"
echo "code31_v = $&code31_v"
echo "ladder_ua = $&ladder_ua"
echo "sleep_na = $&sleep_na"
.endc
.end
