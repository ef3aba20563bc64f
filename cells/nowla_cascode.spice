* nowla_cascode: cascode common-source stage with inductive source degeneration (Lg, Ls, Ld
* off core). Sizes and reasons: doc/datasheet.md, "nowla_cascode".
* Ports: g (from Lg), gi (M1's gate bus behind Cin), s (to Ls), d (to Ld and the follower),
* vb (bias), vc (cascode gate bias), vdd, vss.
.subckt nowla_cascode g gi s d vb vc vdd vss
* dc block: 2.2 pf, ten times cgs, moves the input resonance by under 5 %
XCin g gi cap_cmim w=38u l=38u
* gate bias from vb: 10 kohm, 200 x the source, adds under 0.05 db of nf
XRbias vb gi vss rppd w=0.5u l=19u
* m1: 20 x the 8 um replica instance (ratio 1/10 exact), l 0.13 um, ic 6 (doc/sizing.md)
XM1a  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1b  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1c  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1d  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1e  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1f  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1g  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1h  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1i  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1j  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1k  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1l  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1m  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1n  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1o  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1p  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1q  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1r  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1s  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1t  m gi s vss sg13_lv_nmos w=8u l=0.13u ng=4
* m2: cascode at vc, twice m1's width: vgs2 down ~60 mv, so m1 keeps vds at 1.08 v (doc/sizing.md)
XM2a  d vc m vss sg13_lv_nmos w=40u l=0.13u ng=20
XM2b  d vc m vss sg13_lv_nmos w=40u l=0.13u ng=20
XM2c  d vc m vss sg13_lv_nmos w=40u l=0.13u ng=20
XM2d  d vc m vss sg13_lv_nmos w=40u l=0.13u ng=20
XM2e  d vc m vss sg13_lv_nmos w=40u l=0.13u ng=20
XM2f  d vc m vss sg13_lv_nmos w=40u l=0.13u ng=20
XM2g  d vc m vss sg13_lv_nmos w=40u l=0.13u ng=20
XM2h  d vc m vss sg13_lv_nmos w=40u l=0.13u ng=20
* rd: 210 ohm beside ld's loss sets s21 near 16 db (iip3) and damps the drain for k
XRD d vdd vss rppd w=2u l=1.48u
.ends nowla_cascode
