Nowla whole: power-up, calibration by the logic, then a 5.5 GHz tone (main function)
* The whole IP (nowla_top: every analog block as transistors, kit buffers on the logic inputs,
* the coils) with the calibration logic (rtl/nowla_cal.sv) running in Icarus through d_cosim.
* vdd ramps from 0 over 1 us; rst_n is released at the port contract's minimum, 2 us after vdd
* reaches 1.08 V; the search runs from the bench's 40 MHz clock; 200 ns after done is due (40
* clocks after the release; the gate's bias network settles with a 24 ns time constant) a -40 dBm tone at 5.5 GHz is applied through 50 ohm, and the transducer
* gain into 50 ohm is taken by a single-bin DFT over 55 periods (benches/post_tone.py).
* Prints: gain_db, code, code_a, code_b, clip, done, settle_clocks (reset release to done),
* vb_step_mv (V(vb) 0.2 ns before done, after a clock at pass B's code, against 100 ns after:
* the change from calibration to run with the step to the final code), idd_cal_ma and idd_run_ma (supply current before and after done).
.include cells/nowla_top.spice
.include benches/nowla_logic.inc
.param t_rel = {1u*1.08/vdd + 2u}
.param t_tone = {t_rel + 40*25n + 200n}
.param t_stop = {t_tone + 15n}
* available power -40 dBm from 50 ohm: EMF amplitude sqrt(8*50*1e-7) = 6.325 mV
.param vemf = 6.3246e-3
* the same values for the control section
.csparam c_rel = {t_rel}
.csparam c_tone = {t_tone}
.csparam c_stop = {t_stop}
.csparam c_vdd = {vdd}

Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
* 40 MHz clock and reset from the bench through 50 ohm, 100 ps edges, a pin's load each
Vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
Rclk clk_s clk 50
Cclk clk 0 5f
Vrst rst_s 0 pwl(0 0 {t_rel} 0 {t_rel+100p} {vdd})
Rrst rst_s rst_n 50
Crst rst_n 0 5f
* the comparator's decision is read by the logic's input bridge
Ccmp cmp 0 5f
* RF source and load
Vrf rf_s 0 dc 0 sin(0 {vemf} 5.5e9 {t_tone})
Rsrc rf_s rfin 50
Rload rfout 0 50
* timepoints every 5 ps while the tone is on (breakpoints of an unconnected pulse source)
Vbp bp 0 pulse(0 1 {t_tone} 5p 5p 0 10p)
Rbp bp 0 1k

Xtop rfin rfout l_strobe l_b0 l_b1 l_b2 l_b3 l_b4 l_b5 l_cal_en l_chop cmp vdd vss nowla_top

.option method=gear reltol=1e-4
.control
save v(rfout) v(rfin) v(xtop.vb) i(vdd) v(l_done) v(l_clip) v(rst_n) v(clk)
+ v(l_b0) v(l_b1) v(l_b2) v(l_b3) v(l_b4) v(l_b5)
+ v(l_a0) v(l_a1) v(l_a2) v(l_a3) v(l_a4) v(l_a5)
+ v(l_bb0) v(l_bb1) v(l_bb2) v(l_bb3) v(l_bb4) v(l_bb5)
tran 50p $&c_stop 0 1n uic
let half = $&c_vdd/2
let nend = length(time) - 1
let code = 0
let code_a = 0
let code_b = 0
let k = 0
let w = 1
foreach bit 0 1 2 3 4 5
  let code = code + w*(v(l_b$bit)[nend] gt half)
  let code_a = code_a + w*(v(l_a$bit)[nend] gt half)
  let code_b = code_b + w*(v(l_bb$bit)[nend] gt half)
  let w = w*2
end
let done = v(l_done)[nend] gt half
let clip = v(l_clip)[nend] gt half
echo "code = $&code"
echo "code_a = $&code_a"
echo "code_b = $&code_b"
echo "clip = $&clip"
echo "done = $&done"
meas tran t_done when v(l_done)=$&half rise=1
let settle_clocks = ceil((t_done - $&c_rel)/25n - 0.01)
echo "settle_clocks = $&settle_clocks"
let t_bef = t_done - 200p
meas tran vb_before find v(xtop.vb) at=$&t_bef
let t_after = t_done + 100n
meas tran vb_after find v(xtop.vb) at=$&t_after
let vb_step_mv = 1000*(vb_after - vb_before)
echo "vb_step_mv = $&vb_step_mv"
let t_a = t_done - 50n
let t_b = t_done - 10n
meas tran idd_cal avg i(vdd) from=$&t_a to=$&t_b
let t_c = t_done + 100n
let t_d = $&c_tone - 5n
meas tran idd_run avg i(vdd) from=$&t_c to=$&t_d
let idd_cal_ma = -1000*idd_cal
let idd_run_ma = -1000*idd_run
echo "idd_cal_ma = $&idd_cal_ma"
echo "idd_run_ma = $&idd_run_ma"
let tone_start_ns = 1e9*$&c_tone
echo "tone_start_ns = $&tone_start_ns"
wrdata tone.txt v(rfout)
.endc
.end
