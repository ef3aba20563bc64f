* nowla_follower: source-follower buffer that drives 50 ohm from the cascode's drain.
* Ports: d (cascode drain, DC at vdd through Ld), rfout (to the 50 ohm load), vb (bias), vdd, vss.
* At tt: 4.6 mA (M5 mirrors nowla_mirror's M3 by 160/2.55), gm4 near 40 mS, voltage gain into
* 50 ohm near 0.6 (body effect included: the source is not tied to its bulk).
.subckt nowla_follower d rfout vb vdd vss
* M4: same density as M1 (same L, 160 um) so that gm4 is near 40 mS: output resistance
* 1/(gm+gmb) near 20 ohm against the 50 ohm load. Drain at vdd.
XM4a vdd d fs vss sg13_lv_nmos w=40u l=0.13u ng=20
XM4b vdd d fs vss sg13_lv_nmos w=40u l=0.13u ng=20
XM4c vdd d fs vss sg13_lv_nmos w=40u l=0.13u ng=20
XM4d vdd d fs vss sg13_lv_nmos w=40u l=0.13u ng=20
* M5: current sink from vb, a 63:1 copy of M3 (same L): its VDS is fs = vdd - VGS4 >= 0.35 V
* at 1.08 V, above its 0.15 V saturation voltage. Its current follows the calibration.
XM5a fs vb vss vss sg13_lv_nmos w=40u l=0.13u ng=20
XM5b fs vb vss vss sg13_lv_nmos w=40u l=0.13u ng=20
XM5c fs vb vss vss sg13_lv_nmos w=40u l=0.13u ng=20
XM5d fs vb vss vss sg13_lv_nmos w=40u l=0.13u ng=20
* Cout: AC coupling to the 50 ohm load: 3 pF is under 10 ohm at 5.5 GHz.
XCout fs rfout cap_cmim w=45u l=45u
.ends nowla_follower
