* three fingers of one device, the middle one listed with drain and source swapped, beside devices that must stay apart
.subckt fingers feed vbp avdd first tail avss
X0 feed vbp avdd avdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X1 avdd vbp feed avdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.25p ps=1.5u w=1u l=2u pre_layout=0
X2 feed vbp avdd avdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.1p ps=1u w=1u l=2u pre_layout=0
X3 feed tail avdd avdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X4 feed vbp avdd avdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X5 feed vbp avdd avdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=2u l=2u pre_layout=0
X6 first first avss avss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.45u pre_layout=0
X7 feed avss cap_cmim l=2.3u w=2.3u
Cw0 feed first 1.5e-16
.ends fingers
