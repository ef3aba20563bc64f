* nowla_coil: lumped model of an off-core coil, series L and R = 2*pi*5.5 GHz*L/Q (Q = 10 at
* 5.5 GHz); not drawn. Ports: a, b; parameters l, q.
.subckt nowla_coil a b l=1n q=10
L1 a m {l}
R1 m b {2*3.14159265*5.5e9*l/q}
.ends nowla_coil
