cosim_loop: the calibration logic in ngspice (d_cosim, Icarus) around a behavioural loop
* A test input, not a product bench: the analog is a behavioural stand-in, so that the
* co-simulation, the node order of benches/nowla_logic.inc and the chopped search can be
* seen in ngspice alone. Needs `make rtl`.
*
* Stand-in: the replica's gm, in code units, is the code read back from the bridge levels
*   g = sum_k 2^k * v(l_bk)/vdd
* and the target is 27.4 units. The comparator sees vin = s*(g - 27.4)*1.2 mV + voff,
* s = +1 with chop low, -1 with chop high, and latches (vin > 0) at each rising strobe
* (d_dff; its SR latch holds cmp while strobe is low). 1 LSB = 1.2 mV at its input.
* Three calibrations in one run, each started by a reset:
*   run 0: voff = 0      -> code_a = code_b = 27 (the target code)
*   run 1: voff = +3 mV  -> passes split (about -2.5 and +2.5 LSB), mean 27
*   run 2: voff = -3 mV  -> split the other way, mean 27
* Clock: 40 MHz pulse source through 50 ohm, 100 ps edges, 10 fF on the net.

vsup vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
rclk clk_s clk 50
cclk clk 0 10f

* reset low at the start and for 100 ns before runs 1 and 2 (released between edges)
vrst rst_s 0 pwl(0 0 52n 0 52.1n {vdd}
+ 1000n {vdd} 1000.1n 0 1102n 0 1102.1n {vdd}
+ 2000n {vdd} 2000.1n 0 2102n 0 2102.1n {vdd})
rrst rst_s rst_n 50
crst rst_n 0 10f

* comparator offset for runs 0, 1, 2 (changed while reset is low)
voff voff 0 pwl(0 0 1050n 0 1050.1n 3m 2050n 3m 2050.1n -3m)

* behavioural replica + comparator input
bg g 0 v = 32*v(l_b5)/{vdd} + 16*v(l_b4)/{vdd} + 8*v(l_b3)/{vdd}
+ + 4*v(l_b2)/{vdd} + 2*v(l_b1)/{vdd} + v(l_b0)/{vdd}
bs sgn 0 v = 1 - 2*v(l_chop)/{vdd}
bvin vin 0 v = v(sgn)*(v(g) - 27.4)*1.2m + v(voff)

* latch on the rising strobe: cmp = (vin > 0)
a_cin  [vin] [cmp_vin] cmp_adc
.model cmp_adc adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
a_cstb [l_strobe] [cmp_stb] stb_adc
.model stb_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
a_clat cmp_vin cmp_stb NULL NULL cmp_q cmp_qn cmp_ff
.model cmp_ff d_dff clk_delay=200p set_delay=100p reset_delay=100p ic=0
+ rise_delay=200p fall_delay=200p
a_cout [cmp_q] [cmp] cmp_dac
.model cmp_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

.include $ROOT/benches/nowla_logic.inc

.control
set num_threads=1
save vdd clk rst_n cmp vin l_b5 l_b4 l_b3 l_b2 l_b1 l_b0 l_chop l_cal_en l_strobe l_done l_clip
+ l_a5 l_a4 l_a3 l_a2 l_a1 l_a0 l_bb5 l_bb4 l_bb3 l_bb2 l_bb1 l_bb0
tran 50p 2900n
meas tran vsupply find v(vdd) at=10n
let vh = vsupply/2
* reset release times and the end of each run
let trel = vector(3)
let trel[0] = 52.1n
let trel[1] = 1102.1n
let trel[2] = 2102.1n
let tend = vector(3)
let tend[0] = 990n
let tend[1] = 1990n
let tend[2] = 2890n
let k = 0
while k lt 3
  let t0 = trel[k]
  let t1 = tend[k]
  meas tran tdone when v(l_done)=$&vh rise=1 from=$&t0 to=$&t1
  * rising clock edges after release up to done: edges at 5 ns + n*25 ns
  let clocks = floor((tdone - 5n)/25n + 0.5) - floor((t0 - 5n)/25n)
  meas tran vb5 find v(l_b5) at=$&t1
  meas tran vb4 find v(l_b4) at=$&t1
  meas tran vb3 find v(l_b3) at=$&t1
  meas tran vb2 find v(l_b2) at=$&t1
  meas tran vb1 find v(l_b1) at=$&t1
  meas tran vb0 find v(l_b0) at=$&t1
  meas tran va5 find v(l_a5) at=$&t1
  meas tran va4 find v(l_a4) at=$&t1
  meas tran va3 find v(l_a3) at=$&t1
  meas tran va2 find v(l_a2) at=$&t1
  meas tran va1 find v(l_a1) at=$&t1
  meas tran va0 find v(l_a0) at=$&t1
  meas tran vbb5 find v(l_bb5) at=$&t1
  meas tran vbb4 find v(l_bb4) at=$&t1
  meas tran vbb3 find v(l_bb3) at=$&t1
  meas tran vbb2 find v(l_bb2) at=$&t1
  meas tran vbb1 find v(l_bb1) at=$&t1
  meas tran vbb0 find v(l_bb0) at=$&t1
  meas tran vdone find v(l_done) at=$&t1
  meas tran vclip find v(l_clip) at=$&t1
  meas tran vcalen find v(l_cal_en) at=$&t1
  let code = 32*(vb5 gt vh) + 16*(vb4 gt vh) + 8*(vb3 gt vh) + 4*(vb2 gt vh) + 2*(vb1 gt vh) + (vb0 gt vh)
  let codea = 32*(va5 gt vh) + 16*(va4 gt vh) + 8*(va3 gt vh) + 4*(va2 gt vh) + 2*(va1 gt vh) + (va0 gt vh)
  let codeb = 32*(vbb5 gt vh) + 16*(vbb4 gt vh) + 8*(vbb3 gt vh) + 4*(vbb2 gt vh) + 2*(vbb1 gt vh) + (vbb0 gt vh)
  let isdone = vdone gt vh
  let isclip = vclip gt vh
  let calen = vcalen gt vh
  echo "code_$&k = $&code"
  echo "code_a_$&k = $&codea"
  echo "code_b_$&k = $&codeb"
  echo "done_$&k = $&isdone"
  echo "clip_$&k = $&isclip"
  echo "cal_en_$&k = $&calen"
  echo "done_clocks_$&k = $&clocks"
  let k = k + 1
end
.endc
.end
