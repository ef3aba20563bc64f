* nowla_logic.inc: the calibration logic (rtl/nowla_cal.sv) in an ngspice deck, through
* d_cosim running Icarus. Bench material, not part of the IP: the IP's logic is the RTL.
*
* Needs: `make rtl` (builds build/rtl/nowla_cal_cosim.vvp); a deck that sets .param vdd
* (signoff does) and has analog nets clk, rst_n and cmp.
* The image is named as $ROOT/build/rtl/nowla_cal_cosim.vvp: in a deck bench (whole, power)
* signoff links it into the deck's run folder under a lowercase name and puts that name
* here (`signoff help spec`: $ROOT is the project's, for d_cosim), which holds for any run
* folder (`signoff sim ... --out DIR`) and any letter case of the project's path (ngspice
* lowercases sim_args, so a path with capitals would not be found). benches/nowla_bench.py,
* whose decks signoff does not rewrite, copies the image into its run folder and names it
* ./nowla_cal_cosim.vvp instead.
*
* Inputs (analog -> digital, adc_bridge): clk, rst_n, cmp, each read against vdd/2 with
* no band of unknown (in_low = in_high) and 10 ps of delay.
* Outputs (digital -> analog, dac_bridge): 0 or vdd with 80 ps edges, onto the nets
*   l_b5 .. l_b0   code[5:0] (l_b0 the LSB)
*   l_chop l_cal_en l_strobe l_done l_clip
*   l_a5 .. l_a0   code of pass A       l_bb5 .. l_bb0   code of pass B
* nowla_top's kit buffers go between these nets and the analog blocks.
*
* Node order: d_cosim maps the first node of a vector port to its most significant bit.
* rtl/nowla_cal_cosim.sv has i[2:0] = {clk, rst_n, cmp} and
* o[22:0] = {code[5:0], chop, cal_en, strobe, done, clip, code_a[5:0], code_b[5:0]},
* so the lists below run from i[2] and from o[22] (code[5]) down to o[0] (code_b[0]).
* The digital nets carry the prefix nlg_ (keep it out of the decks: two drivers on one
* digital net give unknowns, which dac_bridge turns into vdd/2).

.model nowla_logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model nowla_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=80p t_fall=80p
.model nowla_logic_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/nowla_cal_cosim.vvp"] delay=1e-12

a_lg_in  [clk rst_n cmp] [nlg_clk nlg_rst_n nlg_cmp] nowla_logic_adc
a_lg_cal [nlg_clk nlg_rst_n nlg_cmp]
+ [nlg_b5 nlg_b4 nlg_b3 nlg_b2 nlg_b1 nlg_b0 nlg_chop nlg_cal_en nlg_strobe nlg_done nlg_clip
+  nlg_a5 nlg_a4 nlg_a3 nlg_a2 nlg_a1 nlg_a0 nlg_bb5 nlg_bb4 nlg_bb3 nlg_bb2 nlg_bb1 nlg_bb0] nowla_logic_cosim
a_lg_out [nlg_b5 nlg_b4 nlg_b3 nlg_b2 nlg_b1 nlg_b0 nlg_chop nlg_cal_en nlg_strobe nlg_done nlg_clip
+  nlg_a5 nlg_a4 nlg_a3 nlg_a2 nlg_a1 nlg_a0 nlg_bb5 nlg_bb4 nlg_bb3 nlg_bb2 nlg_bb1 nlg_bb0]
+ [l_b5 l_b4 l_b3 l_b2 l_b1 l_b0 l_chop l_cal_en l_strobe l_done l_clip
+  l_a5 l_a4 l_a3 l_a2 l_a1 l_a0 l_bb5 l_bb4 l_bb3 l_bb2 l_bb1 l_bb0] nowla_logic_dac
