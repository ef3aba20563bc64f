* nowla_top: the whole Nowla IP for the benches (included by the decks, never listed as a
* cell, so that the benches simulate the drawn core's layout).
* Ports: rfin, rfout (50 ohm), clk_cmp (comparator strobe), b0..b5 (b5 the MSB), cal_en,
* chop (from nowla_cal), cmp (to nowla_cal), vdd, vss. Port contract: doc/datasheet.md.
.include nowla_coil.spice
* nowla_core, nowla_iref, nowla_gmref and nowla_comparator: supplied by signoff
.subckt nowla_top rfin rfout clk_cmp b0 b1 b2 b3 b4 b5 cal_en chop cmp vdd vss
* off-core coils, Q = 10: Lg and Ls set the match, Ld resonates the drain. The plan's 3.3 nH
* put both resonances near 5.0 GHz (Cin, Cgd's Miller term and the wire loads add to them);
* lg 2.7 nH centres the input (S11 -16 dB at worst over 5.3-5.7 GHz, schematic, every corner)
XLg rfin g nowla_coil l=2.7n q=10
XLs s vss nowla_coil l=0.4n q=10
* ld 2.1 nH: the doubled m2's drain capacitance tuned 2.7 nH to 4.5 ghz (extracted, tt)
XLd d vdd nowla_coil l=2.1n q=10
* estimated wire loads of the routes from the core's pads to the coils and to the ports
* (plain capacitors standing for wires, not design parts)
Cw_g g vss 30f
Cw_s s vss 20f
Cw_d d vss 20f
Cw_out rfout vss 30f
Xcore g gi s d rfout vb ga gb xa xb xas xbs kb0 kb1 kb2 kb3 kb4 kb5 kcal_en kchop pb vdd vss nowla_core
Xiref pb nb vdd vss nowla_iref
Xgmref vb ga gb xa xb kchop kcal_en pb nb vdd vss nowla_gmref
* the comparator reads the load heads on the sense lines (xas, xbs), which carry no dc;
* Iref' (nowla_gmref) has the force lines (xa, xb) to itself
Xcmp xas xbs kclk q vdd vss nowla_comparator
* kit buffers on every logic input (the blocks see the kit's edges), one after the comparator
Xbuf0 kb0 b0 vdd vss sg13g2_buf_1
Xbuf1 kb1 b1 vdd vss sg13g2_buf_1
Xbuf2 kb2 b2 vdd vss sg13g2_buf_1
Xbuf3 kb3 b3 vdd vss sg13g2_buf_1
Xbuf4 kb4 b4 vdd vss sg13g2_buf_1
Xbuf5 kb5 b5 vdd vss sg13g2_buf_1
Xbufe kcal_en cal_en vdd vss sg13g2_buf_1
Xbufc kchop chop vdd vss sg13g2_buf_1
Xbufk kclk clk_cmp vdd vss sg13g2_buf_2
Xbufq cmp q vdd vss sg13g2_buf_1
.ends nowla_top
