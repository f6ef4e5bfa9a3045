* reference current, switched in while en is high and ready is low
bref_switch ref_switch 0 v = {vdd} * (v(en) > {vdd / 2}) * (v(ready) < {vdd / 2})
rref_switch ref_switch ref_on 1k
cref_switch ref_on 0 2p
biref iref 0 i = {iref} * v(ref_on) / {vdd}
