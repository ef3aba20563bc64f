Nowla bias edge: vb across cal_en's edges (end of calibration, and a new one at reset)
* The whole IP (nowla_top: core, reference, gmref, comparator, kit buffers on every logic input)
* with the code held at 26 (b5..b0 = 011010, near the code that tt needs), the comparator idle
* (clk_cmp low) and chop = 1 (as the logic leaves it after pass B). cal_en starts at 0 (operating
* point of the run state, long after a calibration), rises at 0.3 us (a new calibration started by
* reset) and falls at 2.3 us (end of calibration: the logic's done). Logic inputs come through
* 50 ohm with 100 ps edges into nowla_top's kit buffers. vb is the centre tap of Rref, the bias
* of the core.
* Prints (t = the edge of cal_en at nowla_top's buffer output, crossing vdd/2):
*   dvb_fall_100n_uv  V(vb)(t + 100 ns) - V(vb)(t - 25 ns) at the falling edge, in uV
*   dvb_fall_1u_uv    V(vb)(t + 1 us)   - V(vb)(t - 25 ns) at the falling edge
*   dvb_fall_max_uv   largest |V(vb) - V(vb)(t - 25 ns)| from t + 100 ns to t + 1 us
*   dvb_rise_50n_uv   V(vb)(t + 50 ns)  - V(vb)(t - 25 ns) at the rising edge
*   dvb_rise_1u_uv    V(vb)(t + 1 us)   - V(vb)(t - 25 ns) at the rising edge
*   rise_settle_ns    time after the rising edge from which V(vb) stays within 0.11 mV (0.1 LSB)
*                     of its value 1.9 us after the edge
.include cells/nowla_top.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Rsrc rfin 0 50
Rload rfout 0 50
Ccmp cmp 0 5f
Vhi hi 0 {vdd}
Rb0 vss l_b0 50
Rb1 hi l_b1 50
Rb2 vss l_b2 50
Rb3 hi l_b3 50
Rb4 hi l_b4 50
Rb5 vss l_b5 50
Rck vss l_clk 50
Vce lc 0 pwl(0 0 0.3u 0 0.3001u {vdd} 2.3u {vdd} 2.3001u 0)
Rce lc l_cal_en 50
Rch hi l_chop 50
Xtop rfin rfout l_clk l_b0 l_b1 l_b2 l_b3 l_b4 l_b5 l_cal_en l_chop cmp vdd vss nowla_top
.csparam c_vdd = {vdd}
.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14
.control
set num_threads=1
save v(xtop.vb) v(xtop.kcal_en)
tran 0.5n 3.4u
let half = $&c_vdd/2
meas tran tf when v(xtop.kcal_en)=$&half fall=1
meas tran tr when v(xtop.kcal_en)=$&half rise=1
let t1 = tf - 25n
let t2 = tf + 100n
let t3 = tf + 1u
let t4 = tr - 25n
let t5 = tr + 50n
let t6 = tr + 1u
let t7 = tr + 1.9u
meas tran v1 find v(xtop.vb) at=$&t1
meas tran v2 find v(xtop.vb) at=$&t2
meas tran v3 find v(xtop.vb) at=$&t3
meas tran v4 find v(xtop.vb) at=$&t4
meas tran v5 find v(xtop.vb) at=$&t5
meas tran v6 find v(xtop.vb) at=$&t6
meas tran v7 find v(xtop.vb) at=$&t7
let dvf = abs(v(xtop.vb) - v1)*1e6
meas tran fmax max dvf from=$&t2 to=$&t3
let d_f100 = (v2 - v1)*1e6
let d_f1u = (v3 - v1)*1e6
let d_r50 = (v5 - v4)*1e6
let d_r1u = (v6 - v4)*1e6
echo "dvb_fall_100n_uv = $&d_f100"
echo "dvb_fall_1u_uv = $&d_f1u"
echo "dvb_fall_max_uv = $&fmax"
echo "dvb_rise_50n_uv = $&d_r50"
echo "dvb_rise_1u_uv = $&d_r1u"
* settling after the rising edge: the last time |V(vb) - V(vb)(t + 1.5 us)| falls through 0.11 mV
let dvr = abs(v(xtop.vb) - v7)*1e3
meas tran tdev max dvr from=$&tr to=$&t7
if tdev > 0.11
  meas tran tset when dvr=0.11 fall=last from=$&tr to=$&t7
  let rs = (tset - tr)*1e9
else
  let rs = 0
end
echo "rise_settle_ns = $&rs"
.endc
.end
