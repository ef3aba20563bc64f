* nowla_coil: lumped model of an off-core coil, a b
* Series L with series R = 2*pi*5.5 GHz*L/Q, so Q = 10 at 5.5 GHz (a model, not drawn:
* the kit has no inductor model; the coils stay outside the drawn core).
.subckt nowla_coil a b l=1n q=10
L1 a m {l}
R1 m b {2*3.14159265*5.5e9*l/q}
.ends nowla_coil
