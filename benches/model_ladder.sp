model ladder: the trim dac's settled tap at every code
xtrimdac vreset vref t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vtrim sleep sleep_b avdd 0 tally_trimdac
* the comparator's input gate and its wire load vtrim in the channel
xload vtrim 0 cparasitic c=3f

* supplies and references with their source impedance
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 2
vvreset vreset_source 0 0.85
rvreset vreset_source vreset 100
cvreset vreset 0 10p
vvref vref_source 0 0.275
rvref vref_source vref 100
cvref vref 0 10p

* trim code lines, set by the control block
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vtb4 tb4 0 {vdd}
vtb3 tb3 0 {vdd}
vtb2 tb2 0 {vdd}
vtb1 tb1 0 {vdd}
vtb0 tb0 0 {vdd}
vsleep sleep 0 0
vsleep_b sleep_b 0 {vdd}

.control
set num_threads=1
op
let supply = v(avdd_source)
set supply_value = "$&supply"
echo "vref_v = $&v(vref_source)"
set code = 0
while $code < 32
  set weight = 16
  foreach line 4 3 2 1 0
    let bit = floor($code / $weight) - 2 * floor($code / $weight / 2)
    let level = bit * $supply_value
    alter vt$line dc = $&level
    let level = (1 - bit) * $supply_value
    alter vtb$line dc = $&level
    let next = $weight / 2
    set weight = "$&next"
  end
  op
  let tap = v(vtrim)
  echo "tap_$code = $&tap"
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
