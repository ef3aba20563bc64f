* nowla_gmref: reference resistor Rref = 250 ohm (rppd, two 125 ohm halves, centre tap vb) carrying
* Iref from a cascoded PMOS source (500 units at pb) into gb, through both halves to ga, into a
* cascoded NMOS sink (125 units at nb). Always on: dV = V(gb) - V(ga) = Iref*Rref.
* Iref' is a second cascoded NMOS sink, a copy of the Iref sink (same units; its cascode bias ncsx
* is a copy of the sink's ncs, so the mirror devices sit at the same VDS): with cal_en = 1 it sinks
* from xa (chop = 0) or from xb (chop = 1) through a switch in its drain path (NMOS, between the
* mirror devices and the cascode of that side; the Iref sink has an always-on copy of it); with
* cal_en = 0 both switches are open and Iref' draws nothing (the Rref string keeps flowing).
*
* The change from calibration to run (cal_en 1 -> 0) must not move vb (0.1 LSB is ~0.1 mV, i.e.
* ~0.08 uA of string current, ~20 uV on nb). Turning Iref' off moves the gate charge of its 1000 um2
* of mirror devices and of its cascodes, so nothing that turns off shares a bias line with the
* string:
*   - Iref''s mirror gates sit on their own line nbx. A transmission gate ties nbx to nb while
*     cal_en = 1 (no DC current: Iref' still mirrors nb exactly). When cal_en falls it opens first
*     and the drain switches open one delay cell later (sg13g2_dlygate4sd3_1), so the charge that
*     the turning-off devices move lands on nbx, not on nb. While cal_en = 0 nbx is held by a
*     1 uA keeper diode within ~10 mV of nb (a rough copy), so that a new calibration starts
*     near that level.
*     Half-size dummies on the nb side of the gate take back the gate's own charge injection.
*   - Iref''s cascodes have their own bias ncsx (a copy of the ncs stack, always on). Its feeder
*     has a PMOS cascode (gate pcs), so the ~0.15 V kick that ncsx takes does not reach pb through
*     the feeder's gate-drain capacitance. That cascode also sets the feeder at a lower VSD than
*     the ncs feeder, so ncsx sits 12..16 mV below ncs: this offsets the drain-side DIBL of Iref''s
*     cascodes (Iref'/Iref 0.996 at ss_cold, 1.006 at ff_hot, benches/bias/dc.sp).
*   - ncs and pcs carry no decoupling (see below, where the caps were removed).
*   Measured (benches/bias/edge.sp, whole IP, schematic, with 10 pF on ncs and pcs, since removed):
*   V(vb) 100 ns / 1 us after the fall moves -21 / -22 uV at tt, -0.5 / +0.7 uV at ss_cold,
*   -110 / -120 uV at ff_hot. What is left at ff_hot
*   is static: the gate leakage of Iref''s mirror (~5 nA at 85 C) is drawn from nb only while
*   cal_en = 1 (benches/bias/dc.sp, dvb_cal_uv).
* At cal_en 0 -> 1 (a new calibration, at reset) Iref' turns on with its gate charge drawn from nb
* through the gate: V(vb) then needs 0.73 us (tt), 0.83 us (ff_hot), 0.93 us (ss_cold) to settle
* within 0.1 mV, and Iref' is within 0.1 % after 0.5 us at tt and 1 us at ss_cold (a block bench
* outside CI): reset should be held for 1 us before a new search.
*
* Ports: vb ga gb xa xb chop cal_en pb nb vdd vss
*   vb      centre tap (driven by the core's mirror diode M3)
*   ga, gb  bottom and top ends of Rref (vb -+ dV/2)
*   xa, xb  replica drains; Iref' is sunk from one of them while cal_en = 1
*   chop, cal_en   full-swing logic (complements and the delay made here with kit cells)
*   pb, nb  from nowla_iref (units: PMOS w=2u l=1u ~1 uA, NMOS w=2u l=4u ~4 uA at tt)
* Currents at tt, 1.2 V (benches/bias/dc.sp): Iref 0.51 mA (dV 127 mV), Iref' 0.51 mA while
*   cal_en = 1, cascode-bias stacks 4.7 + 5.6 + 5.6 uA, keeper 1 uA, logic leakage only: 522 uA.
* Source minus sink (the error current into vb, cal_en = 0): within 0.5 % of Iref at the corners
*   without mismatch, sigma 0.55 % over 20 seeds at tt (the nb diode and its feeder in nowla_iref,
*   then the bias stacks below, whose devices are large for that reason).
.subckt nowla_gmref vb ga gb xa xb chop cal_en pb nb vdd vss
* ---- Iref source: 500 PMOS units (10 x 50 fingers of the unit w=2u l=1u), VSD held at ~0.17 V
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
* PMOS cascode (l=0.5u at 2 uA/um like the stack diode: low VDsat, gb reaches ~0.8 V at 1.08 V)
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
* PMOS cascode bias: vdd - 4.7 uA * 37.5 kohm - VSG(diode), the pc stack inside nowla_iref with
* the same devices; its sink mirrors the NMOS stack's diode ncd below, as there. Large devices
* (sigma of pcs ~2 mV): 1 mV of VSD moves the source current by ~0.035 %
XRPC  vdd pcd vss rppd w=1u l=144u
XMDP  pcs pcs pcd vdd sg13_lv_pmos w=6u l=1.5u ng=1
XMNP  pcs ncd vss vss sg13_lv_nmos w=15.2u l=2.5u ng=2
* ---- Rref: two rppd halves of 125 ohm (w = 4 um: 125 uA/um, wide for matching), centre tap vb
XRR1  gb vb vss rppd w=4u l=1.66u
XRR2  vb ga vss rppd w=4u l=1.66u
* ---- NMOS cascode bias: VGS(diode) + 5.6 uA * 68 kohm, the ncb stack inside nowla_iref with the
* same devices (mirror VDS ~0.23 V at tt); PMOS 90 um2, diode 48 um2 and a 260 um2 rppd, since
* 1 mV on ncs moves the sink current by ~0.035 %
XMPN  ncs pb vdd vdd sg13_lv_pmos w=30u l=3u ng=5
XRNC  ncs ncd vss rppd w=1u l=260u
XMDN  ncd ncd vss vss sg13_lv_nmos w=19u l=2.5u ng=2
* ncsx: the same stack again, for Iref''s cascodes alone. Their turn-off kicks ncsx by ~0.15 V,
* so its feeder has a cascode (gate pcs; the ncs feeder has none, since the pcs stack's sink
* mirrors ncd and a cascode there would let the two stacks rest at zero current together)
XMPNX ncfx pb vdd vdd sg13_lv_pmos w=30u l=3u ng=5
XMPCX ncsx pcs ncfx vdd sg13_lv_pmos w=3u l=0.5u ng=1
XRNCX ncsx ncdx vss rppd w=1u l=260u
XMDNX ncdx ncdx vss vss sg13_lv_nmos w=19u l=2.5u ng=2
* (no decoupling on ncs and pcs: 10 pF each held them against the replica's turn-off kick, but
* charged through the stacks' few uA they delayed the whole IP's power-up beyond 3 us, and a
* calibration run then froze a code for an unsettled bias: doc/design_notes.md)
* ---- Iref sink: 125 NMOS units (5 x 25 fingers of the unit w=2u l=4u: l=4u for area, 1000 um2)
XMNS0 ns nb vss vss sg13_lv_nmos w=50u l=4u ng=25
XMNS1 ns nb vss vss sg13_lv_nmos w=50u l=4u ng=25
XMNS2 ns nb vss vss sg13_lv_nmos w=50u l=4u ng=25
XMNS3 ns nb vss vss sg13_lv_nmos w=50u l=4u ng=25
XMNS4 ns nb vss vss sg13_lv_nmos w=50u l=4u ng=25
* dummy switch, always on: the same drop as the Iref' switches, so all mirror devices see one VDS
XSWD  nsw vdd ns vss sg13_lv_nmos w=20u l=0.13u ng=4
* NMOS cascodes: l=0.5u (little DIBL: ga and xa differ by ~0.3 V) at the stack diode's density
XMNSC0 ga ncs nsw vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNSC1 ga ncs nsw vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNSC2 ga ncs nsw vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNSC3 ga ncs nsw vss sg13_lv_nmos w=76u l=0.5u ng=38
XMNSC4 ga ncs nsw vss sg13_lv_nmos w=76u l=0.5u ng=38
* ---- Iref': the same 125 units again, gates on nbx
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
* one cascode (copy of the sink's) for each side, so each side sees one switch and one cascode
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
* nbx gate: transmission gate nb -> nbx while cal_en = 1 (w=2u: both halves are weak near nb at
* ss_cold, and nbx carries ~10 pF; no DC current flows, so nbx = nb exactly), with half-size
* dummies (source = drain = nb, opposite gate) that take back the charge its channel and overlaps
* give nb when it opens
XS1N  nb cal_en nbx vss sg13_lv_nmos w=2u l=0.13u ng=1
XS1P  nb cal_n nbx vdd sg13_lv_pmos w=2u l=0.13u ng=1
XD1N  nb cal_n nb vss sg13_lv_nmos w=1u l=0.13u ng=1
XD1P  nb cal_en nb vdd sg13_lv_pmos w=1u l=0.13u ng=1
* keeper while cal_en = 0: one PMOS unit (~1 uA) into a diode of four sink-unit-sized devices in
* series (w=2.2u l=4u each: about a quarter of the unit's density, so about its VGS at 4 uA).
* Measured nbk - nb with nbx on it: -7 mV tt, -5 mV ss_cold, -11 mV ff_hot (a single w=0.5u
* l=4u diode: +6, +17, -7 mV). Only the next rise of cal_en sees this offset; gate nbk -> nbx
XMPK  nbk pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMNK0 nbk nbk nk1 vss sg13_lv_nmos w=2.2u l=4u ng=1
XMNK1 nk1 nbk nk2 vss sg13_lv_nmos w=2.2u l=4u ng=1
XMNK2 nk2 nbk nk3 vss sg13_lv_nmos w=2.2u l=4u ng=1
XMNK3 nk3 nbk vss vss sg13_lv_nmos w=2.2u l=4u ng=1
XS2N  nbk cal_n nbx vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2P  nbk cal_en nbx vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* select logic (kit cells): sa = cal_d & !chop, sb = cal_d & chop, cal_d = cal_en one delay
* cell later, so the drain switches open after nbx is cut from nb (and close after it is joined)
XICE  cal_n cal_en vdd vss sg13g2_inv_1
XDLY  cal_d cal_en vdd vss sg13g2_dlygate4sd3_1
XICH  chop_n chop vdd vss sg13g2_inv_1
XNDA  sa_n cal_d chop_n vdd vss sg13g2_nand2_1
XNDB  sb_n cal_d chop vdd vss sg13g2_nand2_1
XIA   sa sa_n vdd vss sg13g2_inv_1
XIB   sb sb_n vdd vss sg13g2_inv_1
.ends nowla_gmref
