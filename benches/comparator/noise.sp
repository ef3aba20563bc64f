* nowla_comparator: input-referred noise, an ESTIMATE from .noise (not a transient)
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* clocked comparator's noise is estimated in two steps.
* 1. Integration time: comparator X1, clocked through a kit buffer, inputs at 0.875 V
*    through 400 ohm with +1 mV: tint = time from clk rising (50 %) until the mean of
*    its pair drains (xp, xn) has fallen to vdd/2, about where the latch NMOS conduct and
*    the pair's integration of the input ends.
* 2. Noise density in a linear state: comparator X2 with equal inputs and its clk pin
*    held at a DC level (a bench bias, not a logic signal) found by a DC sweep so that
*    the pair drains sit at vdd - 0.25 V, as midway through the integration: the tail
*    conducts, the pair is saturated, the precharge PMOS act as its loads and the latch
*    devices are partly on. .noise from the inp source to v(xp) - v(xn) gives the
*    input-referred (differential) density; the 400 ohm source resistors are noiseless
*    here (they are not the comparator's). The precharge PMOS add noise that the real
*    integration phase does not have, and the tail current is lower than at full clk:
*    both make the estimate lean high.
* An integration window of length tint is a sinc filter of noise bandwidth 1/(2 tint):
*    noise_uv = rms input noise integrated from 1 kHz to 1/(2 tint) (inoise_total),
*    flicker noise included; noise_1m_uv the same from 1 MHz (a calibration lasts about
*    1 us, so slower noise acts as a drift of the offset, which the chopping removes).
* Prints tint_ns, fbw_mhz, vclk_lin (the clk level of the linear state), sin_nv (rms
* density over the band, nV/sqrt(Hz)), noise_uv, noise_1m_uv.
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 0.875
* step 1: clocked comparator
Vck ckin 0 pulse(0 {vdd} 2n 50p 50p 12.45n 25n)
Xck1 clk1 ckin vdd vss sg13g2_buf_1
Vp1 sp1 cm 0.5m
Vn1 sn1 cm -0.5m
Rp1 sp1 ip1 400
Rn1 sn1 in1 400
X1 ip1 in1 clk1 q1 vdd vss nowla_comparator
Xl1 ql1 q1 vdd vss sg13g2_buf_1
* step 2: linear state, clk pin at a DC bias
Vclk2 clk2 0 0
Vp2 sp2 cm dc 0 ac 1
Rp2 sp2 ip2 400 noisy=0
Rn2 cm in2 400 noisy=0
X2 ip2 in2 clk2 q2 vdd vss nowla_comparator
Xl2 ql2 q2 vdd vss sg13g2_buf_1

.control
set num_threads=1
tran 5p 14n
let vh = v(vdd)[0]/2
let xm = (v(x1.xp) + v(x1.xn))/2
meas tran tint trig v(clk1) val=$&vh rise=1 targ xm val=$&vh fall=1
let tint_ns = tint*1e9
let fbw = 1/(2*tint)
set fbwv = "$&fbw"
let fbw_mhz = fbw/1e6
print tint_ns fbw_mhz
let vxt = v(vdd)[0] - 0.25
let vtop = v(vdd)[0]
set vxtv = "$&vxt"
dc vclk2 0 $&vtop 0.002
meas dc vclk_lin find v(clk2) when v(x2.xp)=$vxtv fall=1
print vclk_lin
alter vclk2 dc = $&vclk_lin
noise v(x2.xp, x2.xn) vp2 dec 20 1e3 $fbwv
setplot noise2
let noise_uv = inoise_total*1e6
let sin_nv = 1e9*inoise_total/sqrt($fbwv)
print sin_nv noise_uv
noise v(x2.xp, x2.xn) vp2 dec 20 1e6 $fbwv
let noise_1m_uv = inoise_total*1e6
print noise_1m_uv
.endc
.end
