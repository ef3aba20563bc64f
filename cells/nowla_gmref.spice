* nowla_gmref: Rref (250 ohm rppd, centre tap vb) carrying Iref, always on (dV = Iref*Rref);
* Iref' sunk from xa or xb while cal_en = 1. Reasons: doc/datasheet.md, "nowla_gmref".
* Ports: vb (centre tap), ga, gb (ends of Rref), xa, xb (replica drains), chop, cal_en,
* pb, nb (unit biases from nowla_iref), vdd, vss.
.subckt nowla_gmref vb ga gb xa xb chop cal_en pb nb vdd vss
* iref source: 500 pmos units (10 x 50 fingers of w=2u l=1u)
XMPS0 ps pb vdd vdd sg13_lv_pmos w=100u l=1u ng=50
XMPS1 ps pb vdd vdd sg13_lv_pmos w=100u l=1u ng=50
XMPS2 ps pb vdd vdd sg13_lv_pmos w=100u l=1u ng=50
XMPS3 ps pb vdd vdd sg13_lv_pmos w=100u l=1u ng=50
XMPS4 ps pb vdd vdd sg13_lv_pmos w=100u l=1u ng=50
XMPS5 ps pb vdd vdd sg13_lv_pmos w=100u l=1u ng=50
XMPS6 ps pb vdd vdd sg13_lv_pmos w=100u l=1u ng=50
XMPS7 ps pb vdd vdd sg13_lv_pmos w=100u l=1u ng=50
XMPS8 ps pb vdd vdd sg13_lv_pmos w=100u l=1u ng=50
XMPS9 ps pb vdd vdd sg13_lv_pmos w=100u l=1u ng=50
* pmos cascodes, l 0.5 um at 2 uA/um: low vdsat, gb reaches ~0.8 v at 1.08 v
XMPSC0 gb pcs ps vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMPSC1 gb pcs ps vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMPSC2 gb pcs ps vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMPSC3 gb pcs ps vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMPSC4 gb pcs ps vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMPSC5 gb pcs ps vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMPSC6 gb pcs ps vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMPSC7 gb pcs ps vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMPSC8 gb pcs ps vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMPSC9 gb pcs ps vdd sg13_lv_pmos w=25u l=0.5u ng=5
* pcs: the pc stack of nowla_iref, same devices; large, sigma(pcs) ~2 mv
XRPC  vdd pcd vss rppd w=1u l=144u
XMDP  pcs pcs pcd vdd sg13_lv_pmos w=6u l=1.5u ng=1
XMNP  pcs ncd vss vss sg13_lv_nmos w=15.2u l=2.5u ng=2
* rref: two 125 ohm halves, 4 um wide for matching, centre tap vb
XRR1  gb vb vss rppd w=4u l=1.66u
XRR2  vb ga vss rppd w=4u l=1.66u
* ncs: the ncb stack of nowla_iref, same devices (90, 48 and 260 um2)
XMPN  ncs pb vdd vdd sg13_lv_pmos w=30u l=3u ng=5
XRNC  ncs ncd vss rppd w=1u l=260u
XMDN  ncd ncd vss vss sg13_lv_nmos w=19u l=2.5u ng=2
* ncsx: the same stack for iref''s cascodes alone; its feeder cascoded (gate pcs)
XMPNX ncfx pb vdd vdd sg13_lv_pmos w=30u l=3u ng=5
XMPCX ncsx pcs ncfx vdd sg13_lv_pmos w=3u l=0.5u ng=1
XRNCX ncsx ncdx vss rppd w=1u l=260u
XMDNX ncdx ncdx vss vss sg13_lv_nmos w=19u l=2.5u ng=2
* (no decoupling on ncs and pcs: 10 pf there delayed the power-up)
* iref sink: 125 nmos units (5 x 25 fingers of w=2u l=4u)
XMNS0 ns nb vss vss sg13_lv_nmos w=50u l=4u ng=25
XMNS1 ns nb vss vss sg13_lv_nmos w=50u l=4u ng=25
XMNS2 ns nb vss vss sg13_lv_nmos w=50u l=4u ng=25
XMNS3 ns nb vss vss sg13_lv_nmos w=50u l=4u ng=25
XMNS4 ns nb vss vss sg13_lv_nmos w=50u l=4u ng=25
* dummy switch, always on: the drop of iref''s switches
XSWD  nsw vdd ns vss sg13_lv_nmos w=20u l=0.13u ng=4
* nmos cascodes, l 0.5 um: little dibl (ga and xa differ by ~0.3 v)
XMNSC0 ga ncs nsw vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNSC1 ga ncs nsw vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNSC2 ga ncs nsw vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNSC3 ga ncs nsw vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNSC4 ga ncs nsw vss sg13_lv_nmos w=76u l=0.5u ng=38
* iref': the same 125 units, gates on nbx
XMNX0 nx nbx vss vss sg13_lv_nmos w=50u l=4u ng=25
XMNX1 nx nbx vss vss sg13_lv_nmos w=50u l=4u ng=25
XMNX2 nx nbx vss vss sg13_lv_nmos w=50u l=4u ng=25
XMNX3 nx nbx vss vss sg13_lv_nmos w=50u l=4u ng=25
XMNX4 nx nbx vss vss sg13_lv_nmos w=50u l=4u ng=25
* source-side switches under the cascodes (at ~0.25 V an NMOS with its gate at vdd is a strong
* switch; near vdd - 0.3 V, at xa, neither type would be): w=20u l=0.13u, ~20-35 mV at 0.5 mA.
* Open (cal_en = 0): nx falls to vss and Iref' stops; the cascodes and xa, xb carry nothing.
XSWA  nx sa nxa vss sg13_lv_nmos w=20u l=0.13u ng=4
XSWB  nx sb nxb vss sg13_lv_nmos w=20u l=0.13u ng=4
* one cascode (copy of the sink's) for each side
XMNXA0 xa ncsx nxa vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNXA1 xa ncsx nxa vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNXA2 xa ncsx nxa vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNXA3 xa ncsx nxa vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNXA4 xa ncsx nxa vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNXB0 xb ncsx nxb vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNXB1 xb ncsx nxb vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNXB2 xb ncsx nxb vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNXB3 xb ncsx nxb vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNXB4 xb ncsx nxb vss sg13_lv_nmos w=76u l=0.5u ng=38
* nbx gate: nb to nbx while cal_en = 1, w 2 um (weak near nb at ss_cold)
XS1N  nb cal_en nbx vss sg13_lv_nmos w=2u l=0.13u ng=1
XS1P  nb cal_n nbx vdd sg13_lv_pmos w=2u l=0.13u ng=1
* half-size dummies take back the gate's charge injection
XD1N  nb cal_n nb vss sg13_lv_nmos w=1u l=0.13u ng=1
XD1P  nb cal_en nb vdd sg13_lv_pmos w=1u l=0.13u ng=1
* keeper while cal_en = 0: one pmos unit into 4 series sink-size diodes (nbk near nb)
XMPK  nbk pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMNK0 nbk nbk nk1 vss sg13_lv_nmos w=2.2u l=4u ng=1
XMNK1 nk1 nbk nk2 vss sg13_lv_nmos w=2.2u l=4u ng=1
XMNK2 nk2 nbk nk3 vss sg13_lv_nmos w=2.2u l=4u ng=1
XMNK3 nk3 nbk vss vss sg13_lv_nmos w=2.2u l=4u ng=1
* keeper gate nbk to nbx while cal_en = 0
XS2N  nbk cal_n nbx vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2P  nbk cal_en nbx vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* select logic (kit cells): sa = cal_d & !chop, sb = cal_d & chop, cal_d one delay cell late
XICE  cal_n cal_en vdd vss sg13g2_inv_1
XDLY  cal_d cal_en vdd vss sg13g2_dlygate4sd3_1
XICH  chop_n chop vdd vss sg13g2_inv_1
XNDA  sa_n cal_d chop_n vdd vss sg13g2_nand2_1
XNDB  sb_n cal_d chop vdd vss sg13g2_nand2_1
XIA   sa sa_n vdd vss sg13g2_inv_1
XIB   sb sb_n vdd vss sg13g2_inv_1
.ends nowla_gmref
