* a short netlist in the form that signoff's extraction writes (Magic, flat): the
* drawn core's ports, devices named by number, inner nets x1/n written x1_n: the first
* six devices and four capacitors of an extraction of the drawn core (2026-12-24), not a circuit;
* its port line is the schematic's since the sense pins xas, xbs (signoff keeps that order).
.subckt nowla_core g gi s d rfout vb ga gb xa xb xas xbs b0 b1 b2 b3 b4 b5 cal_en chop pb vdd vss
X0 xdac_d_base pb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 xrep_ma xrep_cg xa vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 xcas_m vc d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 d vc xcas_m vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 s gi xcas_m vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 xa xrep_cg xrep_ma vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Cw0 b0 b1 9.343e-17
Cw1 b0 vdd 7.2286e-16
Cw2 b0 vss 2.10073e-15
Cw3 b0 xdac_b0_n 3.1221e-16
.ends nowla_core
