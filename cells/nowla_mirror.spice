* nowla_mirror: the core's bias. M3 turns the DAC current into vb; Mik, Mka, Mkb set vc, the
* cascode gate bias. Sizes and reasons: doc/datasheet.md, "nowla_mirror".
* Ports: vb, vc, pb (DAC unit bias from nowla_iref), vdd, vss.
.subckt nowla_mirror vb vc pb vdd vss
* m3: 1/114 of m1 at its l; 1.4 um with the dac's 16-unit base spans the needs with their
* mismatch spread at both ends of the range (doc/sizing.md)
XM3  m3 vb vss vss sg13_lv_nmos w=1.4u l=0.13u ng=2
* m3c: m3's cascode at vc, m2's density (2 x m3): vds3 = vds1
XM3c vb vc m3 vss sg13_lv_nmos w=2.8u l=0.13u ng=4
* cvb: 2 pf with m3's 1.5 kohm: 3 ns, a code step settles well within a clock
XCvb vb vss cap_cmim w=36u l=36u
* vc = two stacked vgs, 1 um each: vds1 near 0.41 v at 1.32 v
XMik vc pb vdd vdd sg13_lv_pmos w=16u l=1u ng=8   $ 8 DAC units, about 8 uA
XMka vk vk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ lower diode
XMkb vc vc vk vss sg13_lv_nmos w=1u l=0.13u ng=1  $ upper diode, body at vss as M2's
* cvc: rf ground of the cascode gates, 2 pf is near 15 ohm at 5.5 ghz
XCvc vc vss cap_cmim w=36u l=36u
.ends nowla_mirror
