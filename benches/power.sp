Nowla power: supply power after calibration, from a transient
* The whole IP (nowla_top) with the logic (rtl/nowla_cal.sv through d_cosim): vdd ramps from 0
* over 1 us, rst_n is released 2 us after vdd reaches 1.08 V, the logic calibrates, and the
* supply current is averaged over 400 ns starting 200 ns after done (the replica and Iref' are
* off, the comparator idle, no RF). A failed operating point cannot hide here: the run starts
* from 0 V on every node and settles in the transient.
* Prints: supply_mw (after done), cal_mw (during the search), cascode_ma (M1's current, from
* the DC drop on Ls's 1.38 ohm series loss), done.
.include cells/nowla_top.spice
.include benches/nowla_logic.inc
.param t_rel = {1u*1.08/vdd + 2u}
.param t_stop = {t_rel + 40*25n + 700n}
.csparam c_rel = {t_rel}
.csparam c_stop = {t_stop}
.csparam c_vdd = {vdd}

Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
Rclk clk_s clk 50
Cclk clk 0 5f
Vrst rst_s 0 pwl(0 0 {t_rel} 0 {t_rel+100p} {vdd})
Rrst rst_s rst_n 50
Crst rst_n 0 5f
Ccmp cmp 0 5f
Rsrc rfin 0 50
Rload rfout 0 50
Xtop rfin rfout l_strobe l_b0 l_b1 l_b2 l_b3 l_b4 l_b5 l_cal_en l_chop cmp vdd vss nowla_top

.option method=gear
.control
save i(vdd) v(l_done) v(xtop.s)
tran 100p $&c_stop 0 2n uic
let half = $&c_vdd/2
meas tran t_done when v(l_done)=$&half rise=1
let t_a = t_done + 200n
let t_b = t_done + 600n
meas tran idd_run avg i(vdd) from=$&t_a to=$&t_b
let t_c = $&c_rel + 100n
let t_d = t_done - 25n
meas tran idd_cal avg i(vdd) from=$&t_c to=$&t_d
meas tran vs_run avg v(xtop.s) from=$&t_a to=$&t_b
let supply_mw = -1000*idd_run*$&c_vdd
let cal_mw = -1000*idd_cal*$&c_vdd
let cascode_ma = 1000*vs_run/1.382
echo "supply_mw = $&supply_mw"
echo "cal_mw = $&cal_mw"
echo "cascode_ma = $&cascode_ma"
.endc
.end
