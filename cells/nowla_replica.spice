* nowla_replica: the gm replica of the calibration. MA and MB are copies of the core's M1+M2
* pair scaled 1/N (N = 10): same instance of M1 (two of its twenty), the same cascode density
* with its gate at vdd, and a source resistor that copies the DC drop of Ls's series loss.
* Ports: ga, gb (vb -/+ dV/2 from nowla_gmref), xa, xb (drains, to the comparator and to
* nowla_gmref's Iref'), cal_en (1: replica on), chop (1: MA's gate at gb, MB's at ga), vc (the
* cascode gate bias, nowla_mirror), vdd, vss.
* At tt, calibrating: 0.26 and 0.70 mA in the two sides (dV = 125 mV); xa, xb near vdd - 0.3 V.
* After calibration (cal_en = 0) the cascode gates go to vss and the replica draws nothing.
.subckt nowla_replica ga gb xa xb cal_en chop vc vdd vss
* complements of the logic inputs (full-swing from kit buffers): minimum inverters
XIc1 chopb chop vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIc2 chopb chop vss vss sg13_lv_nmos w=0.3u l=0.13u
XIe1 cal_enb cal_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIe2 cal_enb cal_en vss vss sg13_lv_nmos w=0.3u l=0.13u
* chop switches: transmission gates, since ga and gb sit at mid-rail (0.45-0.8 V). They carry
* no DC current, so their resistance leaves the gate voltages exact.
XSa1n qa chopb ga vss sg13_lv_nmos w=1u l=0.13u
XSa1p qa chop  ga vdd sg13_lv_pmos w=2u l=0.13u
XSa2n qa chop  gb vss sg13_lv_nmos w=1u l=0.13u
XSa2p qa chopb gb vdd sg13_lv_pmos w=2u l=0.13u
XSb1n qb chopb gb vss sg13_lv_nmos w=1u l=0.13u
XSb1p qb chop  gb vdd sg13_lv_pmos w=2u l=0.13u
XSb2n qb chop  ga vss sg13_lv_nmos w=1u l=0.13u
XSb2p qb chopb ga vdd sg13_lv_pmos w=2u l=0.13u
* MA, MB: two instances each of M1's instance (8 um, 4 fingers x 2 um, L = 0.13 um): 16 um
* is 1/10 of M1; W*L = 2.1 um2 a device (the pair's dVT sigma near 2.7 mV, chopped out).
XMA1 ma qa sr vss sg13_lv_nmos w=8u l=0.13u ng=4
XMA2 ma qa sr vss sg13_lv_nmos w=8u l=0.13u ng=4
XMB1 mb qb sr vss sg13_lv_nmos w=8u l=0.13u ng=4
XMB2 mb qb sr vss sg13_lv_nmos w=8u l=0.13u ng=4
* shared source resistor: both currents through one resistor of N*R(Ls)/2 = 6.9 ohm give the
* same DC drop as the core's Ls loss (1.38 ohm at 4.3 mA) while the difference current, which
* carries gm, sees no degeneration (the pair's sum does not move with dV to first order).
* rsil (7 ohm/sq): 0.8 square of 10 um (5.6 ohm) plus its heads; a 20 % error moves gm under 1 %.
XRs sr vss vss rsil w=10u l=8u
* cascodes: 16 um of M2's density, as in the core. Their gates are the cut switch: a CMOS
* driver puts them at vc while cal_en = 1 (its PMOS carries no DC current, so the gate sits at
* vc exactly, as M2's does) and at vss while cal_en = 0, which stops both drains with no
* switch in series (a series switch's drop pushed the high-current side's cascode into triode
* and read the slope 8 % low: doc/design_notes.md).
XMA2c xa cg ma vss sg13_lv_nmos w=16u l=0.13u ng=8
XMB2c xb cg mb vss sg13_lv_nmos w=16u l=0.13u ng=8
XIg1 cg cal_enb vc vdd sg13_lv_pmos w=2u l=0.13u
XIg2 cg cal_enb vss vss sg13_lv_nmos w=1u l=0.13u
* loads: RL = 400 ohm each (rppd 1.5 sq of 6 um plus heads). RL*Iref = 200 mV at tt is the
* comparator's full scale, 100 times its 2 mV offset budget. 6 um x 8.9 um: their mismatch
* times the 0.4 V across them enters as comparator offset, so they are wide (3 times the
* width of a first cut whose 2 um loads gave sigma near 6 mV); the two lie side by side.
XRLa xa vdd vss rppd w=6u l=8.9u
XRLb xb vdd vss rppd w=6u l=8.9u
* load capacitors: 1 pF on each drain node (to vdd, as RL) holds the comparator's kickback
* (up to 5 mV differential behind 400 ohm alone, a decision error that flips with chop and so
* survives the averaging) under 0.3 mV; RL*C = 0.4 ns still settles within the trial clock.
XCLa xa vdd cap_cmim w=26u l=26u
XCLb xb vdd cap_cmim w=26u l=26u
.ends nowla_replica
