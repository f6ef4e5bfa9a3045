model trip: the comparator's static trip point over the threshold range, biased as in the channel
xbias ibias vb vbc vbn vbp sleep sleep_b avdd 0 tally_bias
xcomparator inp inn out vbn vbp sleep sleep_b avdd 0 tally_comparator
xload out 0 cparasitic c=1f

vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 2
vbias_rail bias_rail 0 {vdd}
ibias bias_rail ibias 20n
rbias bias_rail ibias 10G
vsleep sleep 0 0
vsleep_b sleep_b 0 {vdd}
vinn inn 0 0.35
vinp inp 0 0.35

.control
set num_threads=1
save avdd_source out
op
let half = v(avdd_source) / 2
set half_value = "$&half"
foreach level 0.265 0.285 0.305 0.325 0.345 0.365 0.385 0.405 0.425 0.445
  alter vinn dc = $level
  let high = $level + 0.012
  let low = $level - 0.012
  dc vinp $&high $&low -0.001
  meas dc coarse when v(out)=$half_value rise=1
  let high = coarse + 0.0012
  let low = coarse - 0.0012
  dc vinp $&high $&low -0.00002
  meas dc trip when v(out)=$half_value rise=1
  let offset = trip - $level
  echo "offset_at_$level = $&offset"
end
.endc
.end
