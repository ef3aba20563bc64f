* nowla_mirror: the bias diode that turns the DAC current into vb, the gate bias of the core
* (through Rbias), of the follower's sink and, through nowla_gmref's centre tap, of the replica.
* Ports: vb, vss. At tt: about 74 uA (DAC code near 26), vb near 0.65 V.
.subckt nowla_mirror vb vss
* M3: one 3-finger instance of 0.85 um fingers, L = 0.13 um: 2.55 um carries 1/63 of M1's
* 160 um at the same density, so vb sits at M1's VGS; the width puts the needed current near
* 74 DAC units (48 base + code 26 at tt), mid-range with room for the reference's mismatch.
XM3 vb vb vss vss sg13_lv_nmos w=2.55u l=0.13u ng=3
* Cvb: bypass; with M3's 1/gm (near 1 kOhm) 2 pF sets a 2 ns time constant, so
* a code step settles in a fraction of a 25 ns clock and M3's noise is filtered above 80 MHz.
XCvb vb vss cap_cmim w=36u l=36u
.ends nowla_mirror
