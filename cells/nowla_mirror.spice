* nowla_mirror: the bias of the core. M3 turns the DAC current into vb, the gate bias of M1
* (through Rbias), of the follower's sink and, through nowla_gmref's centre tap, of the
* replica. vc is the gate bias of the cascodes (M2, the replica's MA2c/MB2c through their cut
* driver, and M3c here), so that M1, the replica and M3 all sit at the same VDS, which no
* longer follows the supply (design review L1; the choice in doc/design_notes.md).
* Ports: vb, vc, pb (DAC unit bias from nowla_iref), vdd, vss.
* At tt, 1.2 V: about 75 uA in M3 (DAC code near 27), vb near 0.66 V, vc near 1.1 V.
.subckt nowla_mirror vb vc pb vdd vss
* M3: 1/58 of M1's 160 um at the same L; 2.76 um puts the need mid-range (code near 31)
XM3  m3 vb vss vss sg13_lv_nmos w=2.76u l=0.13u ng=3
* M3c: M3's cascode, the same density as M2, gate at vc: VDS3 = VDS1
XM3c vb vc m3 vss sg13_lv_nmos w=2.76u l=0.13u ng=3
* Cvb: bypass; with M3's 1/gm (near 1 kOhm) 2 pF sets a 2 ns time constant: a code step
* settles in a fraction of a 25 ns clock, M3's noise is filtered above 80 MHz
XCvb vb vss cap_cmim w=36u l=36u
* vc = two stacked VGS at high density: VDS1 = vc - VGS2 near 0.41 V at 1.32 V and
* tracks VGS over process and temperature; below about 1.15 V Mik runs out of headroom and
* vc follows vdd, as the cascode gates did before
XMik vc pb vdd vdd sg13_lv_pmos w=16u l=1u ng=8   $ 8 DAC units, about 8 uA
XMka vk vk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ lower diode
XMkb vc vc vk vss sg13_lv_nmos w=1u l=0.13u ng=1  $ upper diode, body at vss as M2's
* Cvc: the cascode gates' RF ground: 2 pF is near 15 ohm at 5.5 GHz
XCvc vc vss cap_cmim w=36u l=36u
.ends nowla_mirror
