* three fingers of one device, drain and source alternating, and one lone device
.subckt cell a b c vdd vss
X0 a b c vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 c b a vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 a b c vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X3 vdd a vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1.5u l=0.5u pre_layout=0
Cw0 a vss 1e-15
.ends cell
