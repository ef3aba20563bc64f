* nowla_iref: constant-gm (beta-multiplier) reference with an rppd resistor and a start-up
* branch; biases for the DAC units and nowla_gmref. Reasons: doc/datasheet.md, "nowla_iref".
* Ports: pb (gate of the PMOS unit w=2u l=1u, ~1 uA at tt), nb (gate of the NMOS unit
* w=2u l=4u, ~4 uA at tt), vdd, vss.
.subckt nowla_iref pb nb vdd vss
* mp1, mp2: 20 pmos units each (20 uA), 4 instances of 5 fingers
XMP1_0 p1 pb vdd vdd sg13_lv_pmos w=10u l=1u ng=5
XMP2_0 p2 pb vdd vdd sg13_lv_pmos w=10u l=1u ng=5
XMP1_1 p1 pb vdd vdd sg13_lv_pmos w=10u l=1u ng=5
XMP2_1 p2 pb vdd vdd sg13_lv_pmos w=10u l=1u ng=5
XMP1_2 p1 pb vdd vdd sg13_lv_pmos w=10u l=1u ng=5
XMP2_2 p2 pb vdd vdd sg13_lv_pmos w=10u l=1u ng=5
XMP1_3 p1 pb vdd vdd sg13_lv_pmos w=10u l=1u ng=5
XMP2_3 p2 pb vdd vdd sg13_lv_pmos w=10u l=1u ng=5
* pmos cascodes, l 0.5 um (low vdsat at 1.08 v): hold mp1, mp2 at vsd ~0.17 v
XMPC1 a  pc p1 vdd sg13_lv_pmos w=10u l=0.5u ng=2
XMPC2 pb pc p2 vdd sg13_lv_pmos w=10u l=0.5u ng=2
* mn1: the gm device, l 0.13 um as m1, 1.08 um (1.5 x m1's density, for matching)
XMN1  n1 a vss vss sg13_lv_nmos w=1.08u l=0.13u ng=1
* nmos cascodes: hold mn1, mn2 drains at ~0.3 v (dibl at l 0.13 um)
XMNC1 a  nc n1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNC2 pb nc n2 vss sg13_lv_nmos w=4u l=0.13u ng=2
* mn2: k = 64 copies of mn1, repeated; ~0.2 v on rs halves the weight of mn1's vt error
XMN2_00 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_01 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_02 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_03 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_04 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_05 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_06 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_07 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_08 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_09 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_10 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_11 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_12 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_13 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_14 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_15 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_16 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_17 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_18 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_19 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_20 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_21 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_22 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_23 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_24 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_25 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_26 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_27 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_28 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_29 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_30 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_31 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_32 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_33 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_34 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_35 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_36 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_37 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_38 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_39 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_40 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_41 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_42 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_43 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_44 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_45 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_46 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_47 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_48 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_49 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_50 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_51 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_52 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_53 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_54 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_55 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_56 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_57 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_58 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_59 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_60 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_61 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_62 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
XMN2_63 n2 a s2 vss sg13_lv_nmos w=1.08u l=0.13u ng=1
* rs: 9.8 kohm of rppd, as rref, so iu follows n/rref
XRS   s2 vss vss rppd w=1u l=37.7u
* nc: nmos cascode gate = vgs(diode) + 5 uA * 60 kohm
XMPN  nc pb vdd vdd sg13_lv_pmos w=10u l=1u ng=5
XRNC  nc ncd vss rppd w=0.5u l=116u
XMDN  ncd ncd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* pc: pmos cascode gate = vdd - 4.7 uA * 37.5 kohm - vsg(diode); large, sigma(pc) ~2 mv
XRPC  vdd pcs vss rppd w=1u l=144u
XMDP  pc pc pcs vdd sg13_lv_pmos w=6u l=1.5u ng=1
* pc's sink mirrors the ncb diode (fed from pb alone); l 2.5 um, ~38 um2 for matching
XMNP  pc ncbd vss vss sg13_lv_nmos w=15.2u l=2.5u ng=2
* nb: 64 pmos units into a diode of 16 nmos units, large (sigma ~0.25 % each); 64 and not 32:
* nb's 1/gm carries the Iref' copy's gate current (6 nA at ff_hot) into the sink only while
* calibrating, and the sink's step lands on vb (doc/design_notes.md)
XMPB_0 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMPB_1 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMPB_2 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMPB_3 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMPB_4 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMPB_5 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMPB_6 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMPB_7 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMPB_8 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMPB_9 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMPB_10 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMPB_11 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMPB_12 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMPB_13 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMPB_14 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMPB_15 p3 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4
* cascodes and switch copy nowla_gmref's sink path; widths offset their dibl at nb
XMPCB nb pc p3 vdd sg13_lv_pmos w=30.4u l=0.5u ng=8
XMNCB nb ncb n3s vss sg13_lv_nmos w=60.8u l=0.5u ng=30
XMSWB n3s vdd n3 vss sg13_lv_nmos w=2.56u l=0.13u ng=2
XMNB_0 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
XMNB_1 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
XMNB_2 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
XMNB_3 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
XMNB_4 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
XMNB_5 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
XMNB_6 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
XMNB_7 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
XMNB_8 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
XMNB_9 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
XMNB_10 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
XMNB_11 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
XMNB_12 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
XMNB_13 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
XMNB_14 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
XMNB_15 n3 nb vss vss sg13_lv_nmos w=2u l=4u ng=1
* ncb: nmos cascode gate = vgs(diode) + 5.6 uA * 68 kohm; large, as ncs in nowla_gmref
XMPNB ncb pb vdd vdd sg13_lv_pmos w=30u l=3u ng=5
XRNCB ncb ncbd vss rppd w=1u l=260u
XMDNB ncbd ncbd vss vss sg13_lv_nmos w=19u l=2.5u ng=2
* start-up: nc low pulls st high and kicks pb, pc low; xmsd releases once nc is up
XMSU  st vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
XMSD  st nc vss vss sg13_lv_nmos w=1u l=1u ng=1
XMK1  pb st vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMK2  pc st vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends nowla_iref
