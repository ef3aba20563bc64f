* nowla_follower: source follower that drives 50 ohm from the cascode's drain.
* Sizes and reasons: doc/datasheet.md, "nowla_follower".
* Ports: d (cascode drain), rfout (50 ohm load, ac coupled), vb (bias), vdd, vss.
.subckt nowla_follower d rfout vb vdd vss
* m4: 160 um at m1's l, gm4 near 40 ms: 1/(gm+gmb) near 20 ohm against 50 ohm
XM4a vdd d fs vss sg13_lv_nmos w=40u l=0.13u ng=20
XM4b vdd d fs vss sg13_lv_nmos w=40u l=0.13u ng=20
XM4c vdd d fs vss sg13_lv_nmos w=40u l=0.13u ng=20
XM4d vdd d fs vss sg13_lv_nmos w=40u l=0.13u ng=20
* m5: sink, 76 x m3 at its l (m1 x 1); vds = vdd - vgs4 >= 0.35 v against vdsat 0.15 v
XM5a fs vb vss vss sg13_lv_nmos w=40u l=0.13u ng=20
XM5b fs vb vss vss sg13_lv_nmos w=40u l=0.13u ng=20
XM5c fs vb vss vss sg13_lv_nmos w=40u l=0.13u ng=20
XM5d fs vb vss vss sg13_lv_nmos w=40u l=0.13u ng=20
* cout: 3 pf, under 10 ohm at 5.5 ghz
XCout fs rfout cap_cmim w=45u l=45u
.ends nowla_follower
