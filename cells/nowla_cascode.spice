* nowla_cascode: the signal stage, a cascode common-source amplifier with inductive source
* degeneration (Ls and Lg are nowla_coil instances outside, at ports s and g; Ld at port d).
* Ports: g (gate side of the DC block, from Lg), gi (M1's gate bus, behind Cin), s (source,
* to Ls), d (drain, to Ld and the follower), vb (bias from nowla_mirror), vc (cascode gate bias), vdd, vss.
* Sizing by the inversion coefficient (doc/sizing.md, bench benches/sizing): sg13_lv_nmos has
* n = 1.37 and Ispec per square = 0.60 uA at tt. L = 0.13 um and IC = 6 give gm/ID = 9.3 /V
* and fT near 25 GHz: 4.3 mA makes the 40 mS that N/Rref asks for. Lower IC would lower NF by
* a few tenths of a dB but cost width, Cgs and so a larger Lg with more loss (its Q is 10).
* At tt: ID = 4.3 mA (calibrated), VGS1 = 0.6 V, VDS1 = 0.5 V.
.subckt nowla_cascode g gi s d vb vc vdd vss
* DC block: 2.2 pF is ten times Cgs, so it moves the input resonance by under 5 %.
XCin g gi cap_cmim w=38u l=38u
* Gate bias from vb: 10 kOhm of rppd is 200 times the source resistance, so its noise adds
* under 0.05 dB; with Cin it keeps the bias path's corner far below 5.5 GHz.
XRbias vb gi vss rppd w=0.5u l=19u
* M1: 160 um as 20 repeated instances of 4 fingers x 2 um: the replica devices (nowla_replica)
* are the same instance twice, so the 1/10 ratio is exact and length mismatch averages over
* 20 draws. L = 0.13 um: fT, see above.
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
* M2: cascode, gate at vc (nowla_mirror), which holds M1's VDS near M3's at any supply.
* Same width and L as M1, so VGS2 = VGS1; it isolates Cgd1 (Miller) for reverse isolation.
* 4 instances of 20 fingers: matching does not matter here; the replica copies the density.
XM2a  d vc m vss sg13_lv_nmos w=40u l=0.13u ng=20
XM2b  d vc m vss sg13_lv_nmos w=40u l=0.13u ng=20
XM2c  d vc m vss sg13_lv_nmos w=40u l=0.13u ng=20
XM2d  d vc m vss sg13_lv_nmos w=40u l=0.13u ng=20
* RD: 210 ohm in parallel with Ld's loss (Rp near 1.2 kOhm) sets the drain load for S21 near
* 17 dB (more gain costs IIP3: 19 dB gave -13 dBm) and damps the drain resonance for Rollett K.
XRD d vdd vss rppd w=2u l=1.48u
.ends nowla_cascode
