* two_switch, extracted by Magic
.subckt two_switch a b gnd vcc en
X0 gnd en emitter gnd sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X1 emitter en gnd gnd sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X2 gnd en emitter gnd sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X3 vcc en a vcc sg13_lv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X4 a b emitter gnd npn13g2 nx=1
X5 gnd gnd gnd gnd npn13g2 nx=1
X6 a a gnd rppd l=7.51u w=1u b=0
X7 a b gnd rppd l=7.51u w=1u b=0
X8 a b cap_cmim l=8.11u w=8.11u
Cw0 a b 4.5e-16
Cw1 emitter gnd 2.1e-15
.ends two_switch
