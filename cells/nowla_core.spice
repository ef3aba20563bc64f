* nowla_core: the drawn core: cascode, follower, bias mirror, gm replica and bias DAC.
* Ports: g s d (to the coils Lg, Ls, Ld), gi (M1's gate bus, a port so that benches probe it
* by one name in the schematic and the extracted netlist), rfout, vb, ga gb, xa xb (the replica's
* load heads: force pins, Iref' in), xas xbs (the same heads' sense pins, to the comparator),
* b0..b5 (b5 the MSB), cal_en, chop, pb, vdd, vss. Blocks: doc/datasheet.md.
.include nowla_cascode.spice
.include nowla_follower.spice
.include nowla_mirror.spice
.include nowla_replica.spice
.include nowla_dac.spice
.subckt nowla_core g gi s d rfout vb ga gb xa xb xas xbs b0 b1 b2 b3 b4 b5 cal_en chop pb vdd vss
Xcas g gi s d vb vc vdd vss nowla_cascode
Xfol d rfout vb vdd vss nowla_follower
Xmir vb vc pb vdd vss nowla_mirror
Xrep ga gb xa xb xas xbs cal_en chop vc vdd vss nowla_replica
Xdac b0 b1 b2 b3 b4 b5 pb vb vdd vss nowla_dac
.ends nowla_core
