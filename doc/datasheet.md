# Nowla datasheet: a self-calibrating 5.5 GHz LNA on IHP SG13G2

Nowla is transistor-level IP for the receive path of a radio SoC: a 5.5 GHz low-noise
amplifier built from sg13_lv MOS at 1.2 V, with a calibration at power-up that sets the
signal transistor's transconductance against an rppd resistor. This manual describes the IP as
it stands in this repository: its ports and the contract at them, the figures of its sign-off
runs, the calibration, and each block with its sizes and the reasons for them.

Every figure below names the run that made it and its source:

- **extracted**: the drawn core (nowla_core, from layout/, Magic extraction, capacitance only)
  with nowla_iref, nowla_gmref, nowla_comparator and nowla_top (coils, kit buffers, route
  loads) as schematics;
- **schematic**: every cell from cells/;
- **model**: the Verilog-A model (model/nowla_lna.va, OpenVAF), doc/model.md;
- **RTL**: the logic in Icarus, or through the kit's OpenROAD flow.

The corners are tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors
wcs) and ff_hot (ff, 1.32 V, 85 C, bcs); a "worst" figure is the worst of the three unless a
corner is named. What is not done or not met is listed in signoff/pending and in "Open items"
at the end.

The runs quoted, as the documents that record them name them:

- **CI run 1**: the clean-clone CI run of 2026-12-25 (`bash .ci/run` in a fresh clone in a
  folder with capitals, with an empty HOME) on commit 7ea252d "Range ends and crossings rerun
  on the new Rs, span and nb diode" (Rs of four rppd, M3 1.4 um with the DAC's base of 16
  units, nowla_iref's nb diode doubled): SIGNOFF PASS on signoff/nowla.toml (25 of 25 rows,
  faults 3 of 3) and on signoff/nowla_core.toml, SIGNOFF OPEN on signoff/nowla_ends.toml (its
  one failure pending), in 1521 s. The results table (section 5), the plots and views/*.s2p
  come from its run folder. **The previous CI run** (2026-12-25, commit 091e279, Rs of rsil,
  M3 2.1 um with a base of 32 units) and the ones before it (commit f1f329c, one settling
  clock, no sense lines; commit 5e14e3c, M2 of M1's width) are named where a figure is
  theirs.
- **the core run**: `signoff run signoff/nowla_core.toml` from this repository (2026-12-24):
  the drawn core's DRC, LVS, extraction, area and layout rules; CI run 1 repeated it.
- the make targets, each recorded in doc/ with its command: `make sizing` (doc/sizing.md),
  `make crossings` (doc/crossings.md), `make range-ends` (doc/range_ends.md),
  `make mismatch-200` (doc/mismatch_200.md), `make mismatch-tran` and the mismatch row's
  40 seeds (doc/mismatch.md), `make cal-offset` (doc/cal_offset.md), `make force-line`
  (doc/force_line.md); and the design runs that
  doc/design_notes.md and doc/design_review.rst name.

## Contents

1. The IP and its block diagram
2. Ports
3. Operating conditions
4. Port contract
5. Results
6. The calibration
7. The blocks: nowla_cascode, nowla_follower, nowla_mirror, nowla_replica, nowla_dac,
   nowla_iref, nowla_gmref, nowla_comparator, the logic (nowla_cal), the coils and
   nowla_top, the drawn core's floorplan
8. Open items

## 1. The IP and its block diagram

![Block diagram of Nowla (tools/block_diagram.py)](datasheet/block_diagram.png)

The signal path is a cascode common-source stage (M1, M2) with inductive source degeneration,
and a source follower (M4, M5) into 50 ohm. The coils Lg, Ls and Ld are the user's: lumped
models with Q = 10 in every bench, outside the drawn core. M1's gate sits at vb through Rbias;
vb is the gate of M3, a cascoded diode (M3 under M3c, vb at M3c's drain) that carries the
current of a 6-bit DAC. M5 mirrors M3 too, so the follower's current follows the calibration.

The calibration compares a replica of the core pair, scaled 1/10 (MA, MB), with a reference
resistor Rref. nowla_gmref holds the replica's gates at ga = vb - dV/2 and gb = vb + dV/2,
where dV = Iref\*Rref is the drop of an always-on reference current across Rref, whose centre
tap is vb. While cal_en = 1 a copy of that current, Iref', is sunk from one replica drain (xa,
or xb when chopped), so the sign of V(xa) - V(xb) is the sign of gm\*Rref - 1 (section 6). The
comparator reads the two load heads on sense lines that carry no DC (xas, xbs), while Iref'
comes in on the force lines xa, xb, so the force lines' resistance does not enter: the
StrongARM comparator tells whether the replica's gm is above or below 1/Rref, and the logic
(rtl/nowla_cal.sv) runs a chopped successive-approximation search of the DAC code in two
passes and applies one code above their rounded mean (section 6). The core's M1 is ten replicas wide at the same bias, so
its gm ends at 10/Rref: about 36.7 mS at ss_cold (Rref near 272 ohm, wcs resistors), 40.0 mS
at tt, 44.4 mS at 85 C with bcs resistors (Rref 10 % low).

The cascode gates (M2's, the replica's cascodes and M3c) sit at vc, two stacked gate-source
voltages above vss, set in nowla_mirror. M1, the replica and M3 so share one drain voltage,
which does not follow the supply above about 1.15 V (section 6, "Why vc").

| block | file | drawn | contents |
|---|---|---|---|
| nowla_cascode | cells/nowla_cascode.spice | core | M1 (20 x 8 um), M2 (8 x 40 um, cascode at vc), Cin, Rbias, RD |
| nowla_follower | cells/nowla_follower.spice | core | M4 (follower), M5 (sink at vb), Cout |
| nowla_mirror | cells/nowla_mirror.spice | core | M3 + M3c (vb), Mik + Mka + Mkb (vc), Cvb, Cvc |
| nowla_replica | cells/nowla_replica.spice | core | MA, MB and their cascodes, chop switches, cut driver, RL, CL, Rs |
| nowla_dac | cells/nowla_dac.spice (typed out by tools/gen_dac.py) | core | 32 + 63 PMOS units, cascode switches, pcs stack |
| nowla_core | cells/nowla_core.spice | core | the five above: the one drawn cell |
| nowla_iref | cells/nowla_iref.spice | schematic | constant-gm reference with start-up; unit biases pb, nb |
| nowla_gmref | cells/nowla_gmref.spice | schematic | Rref, Iref source and sink, Iref' and its switches |
| nowla_comparator | cells/nowla_comparator.spice | schematic | StrongARM latch, NAND SR latch |
| nowla_coil | cells/nowla_coil.spice | model | series L and R, Q = 10 at 5.5 GHz |
| nowla_top | cells/nowla_top.spice | - | all of the above with the coils, the route loads and kit buffers |
| nowla_cal | rtl/nowla_cal.sv | RTL | the chopped search (SystemVerilog), through the kit's OpenROAD flow |

The diagram is drawn by `build/venv/bin/python tools/block_diagram.py` (boxes and arrows with
matplotlib; it writes doc/datasheet/block_diagram.png).

## 2. Ports

Directions are seen from the block. "Logic" means full swing, 0 or vdd. Analog levels are at
tt, 1.2 V, after calibration, from the schematic unless said otherwise; they are the
operating levels, not limits.

### nowla_top (the IP as the benches instantiate it) and nowla_cal

The IP as delivered is nowla_top (cells/nowla_top.spice, the analog part with the coils) plus
nowla_cal (rtl/nowla_cal.sv, the logic), joined as in the benches: nowla_cal's code, chop,
cal_en and strobe drive nowla_top's b0..b5, chop, cal_en and clk_cmp, and nowla_top's cmp
drives nowla_cal's cmp.

| pin | block | direction | level | function |
|---|---|---|---|---|
| rfin | nowla_top | in | RF, 50 ohm; AC coupled inside (Cin) | input; Lg (2.7 nH) to the gate side g, Cin behind it |
| rfout | nowla_top | out | RF, 50 ohm, AC coupled (Cout) | the follower's output |
| clk_cmp | nowla_top | in | logic | comparator strobe (nowla_cal's strobe), high = evaluate; kit buffer sg13g2_buf_2 inside |
| b0..b5 | nowla_top | in | logic | DAC code, b5 the MSB (nowla_cal's code); a kit buffer each |
| cal_en | nowla_top | in | logic | 1: replica and Iref' on (calibrating); 0: both off (running) |
| chop | nowla_top | in | logic | 0: pass A; 1: pass B (replica gates swapped, Iref' from xb) |
| cmp | nowla_top | out | logic | the comparator's decision, through a kit buffer |
| vdd, vss | nowla_top | supply | 1.08 to 1.32 V, 0 V | one supply for every block |
| clk | nowla_cal | in | logic, 40 MHz | calibration clock from the SoC; everything moves on its rising edge |
| rst_n | nowla_cal | in | logic | asynchronous, active low; the search starts when it is released |
| cmp | nowla_cal | in | logic | the comparator's decision, read at the rising edge that ends a strobe-high clock |
| code[5:0] | nowla_cal | out | logic | 32 during reset, the trial code during the search, the final code once done |
| chop | nowla_cal | out | logic | 0 in pass A, 1 in pass B and after |
| cal_en | nowla_cal | out | logic | 1 from reset through both passes, 0 once done |
| strobe | nowla_cal | out | logic | high for the third clock of every bit |
| done | nowla_cal | out | logic | 1 once the final code is applied |
| clip | nowla_cal | out | logic | 1 (with done) when either pass ended at code 0 or 63 |
| code_a[5:0], code_b[5:0] | nowla_cal | out | logic | each pass's result (0 until that pass ends), for test |

### nowla_core (the drawn core) and its blocks

| pin | block | direction | level | function |
|---|---|---|---|---|
| g | core, cascode | in | RF; DC set by the source through Lg (0 V in the benches) | the gate side of Cin, to Lg |
| gi | core, cascode | node | at vb (no DC current in Rbias) | M1's gate bus behind Cin; a port so that benches probe it by one name in the schematic and in the extracted netlist |
| s | core, cascode | in/out | near 0 V (DC drop on Ls's loss) | M1's sources, to Ls |
| d | core, cascode, follower | in/out | vdd (DC through Ld) | the cascode's drain, to Ld and the follower's gate |
| rfout | core, follower | out | AC coupled | as at nowla_top |
| vb | core, mirror, cascode, follower, dac; gmref | node | about 0.66 V at tt | the core's bias: M3's gate and M3c's drain, the DAC's output, Rref's centre tap |
| vc | cascode, mirror, replica (inside the core) | node | two VGS, near 1.05 V at 1.08 V | the cascode gates' bias (not a core port) |
| ga, gb | core, replica; gmref | in | vb -/+ dV/2 | the replica's gate voltages, the ends of Rref |
| xa, xb | core, replica; gmref | in/out | near vdd - 0.3 V calibrating, vdd after | force pins: the replica's load heads (RL's bottom ends) with its drains, and Iref''s side; nowla_gmref sinks Iref' here |
| xas, xbs | core, replica; comparator | out | as xa, xb; no DC | sense pins: the same load heads, each through a 22.9 ohm rsil at the head (RSa, RSb) on a line of its own; the comparator's inputs, so that no Iref' drop on the force lines reaches them |
| b0..b5 | core, dac | in | logic | the DAC code (complements made inside) |
| cal_en, chop | core, replica; gmref | in | logic | as at nowla_top |
| pb | core, dac, mirror; iref; gmref | in | PMOS gate (analog) | gate of the PMOS unit (w = 2 um, l = 1 um, about 1 uA at tt) |
| nb | iref; gmref | in | NMOS gate (analog) | gate of the NMOS unit (w = 2 um, l = 4 um, about 4 uA at tt) |
| inp, inn, clk, q | comparator | in, in, in, out | inputs at a common mode of 0.7 to 1.05 V, at least 0.2 V below vdd; clk and q logic | q = 1 when v(inp) > v(inn) at clk's rising edge |
| a, b (l, q) | coil | two-terminal | | series L and R = 2 pi 5.5 GHz L / Q |

Port order of each subcircuit is that of its .subckt line in cells/.

## 3. Operating conditions

| condition | range | where it is run |
|---|---|---|
| supply vdd | 1.08 to 1.32 V | the three corners in CI; `make crossings` at 1.08 and 1.32 V |
| temperature | -40 to 85 C | the corners; `make crossings` at -40 and 85 C |
| process | tt, ss, ff (kit MOS corners) | the corners; crossings add ss with bcs passives and ff with wcs |
| resistors, capacitors | typical, wcs, bcs | with the corners as above |
| RF source and load | 50 ohm | every RF bench |
| coils | Lg 2.7 nH, Ls 0.4 nH, Ld 2.1 nH, Q = 10 at 5.5 GHz | every bench (cells/nowla_top.spice) |
| calibration clock | 40 MHz | every calibrating bench; the flow's constraint (flow/nowla_cal.sdc) |
| supply power | 12.38 mW at tt after calibration (limit 25 mW) | CI run 1, extracted |

The corners in CI are tt, ss_cold and ff_hot; the crossings of the ranges (ss and ff at each
end of temperature and supply, with each corner's passives and against them) were run once
outside CI (section 6, doc/crossings.md).

## 4. Port contract

**Supply.** vdd rises from 0 V; every bench ramps it linearly from 0 to its corner's value
in 1 us, with every node at 0 V at the start. The reference (nowla_iref) starts by itself:
its current 2 us after such a ramp is 100.0 % of its operating value at every corner (row
startup, schematic, CI run 1; 99.999 to 100 % at the 16 crossings, doc/crossings.md).

**Reset.** rst_n stays low until at least **2 us after vdd has reached 1.08 V**. The reference
and the bias take up to that long to settle; a search run earlier freezes a code for a bias
that has not settled. The benches that calibrate by the logic (whole, rf, cal, power and the
transient mismatch bench) release rst_n at exactly that minimum, at every corner; the model,
iip3 and mismatch benches take their code from the DC trim search instead (section 6). To start a new
calibration while powered, hold rst_n low for at least **1 us**: when cal_en rises again, Iref'
turns on and takes its gate charge from nb, and V(vb) needs 0.73 us (tt), 0.83 us (ff_hot) and
0.93 us (ss_cold) to settle within 0.1 mV (a block bench of nowla_gmref outside CI, schematic;
benches/bias/edge.sp prints the same settling as rise_settle_ns). rst_n is asynchronous; the
flow times its release as an input that arrives 5 ns (20 % of the period) after a rising clk
edge, so a release from a flip-flop on the same clock meets it.

**Clock.** clk is 40 MHz from the SoC, full swing. The benches drive it from a source through
50 ohm with 100 ps edges and 5 fF of pin load (a 25 ns period, high for about half of it); the
flow's constraint gives it 0.1 ns of transition and 0.1 ns of uncertainty, with a 5 % derate
(flow/nowla_cal.sdc). Everything in nowla_cal moves on the rising edge. The comparator is
strobed by nowla_cal's strobe (high for the third clock of each bit) through nowla_top's kit
buffer; cmp is read at the rising edge that ends that clock. With 3 clocks a bit, each trial
code has two 25 ns clocks to settle before the strobe rises, and the comparator the
strobe-high clock to decide (its SR latch holds q after it). With one settling clock, vb was
still up to 4 mV from its DC value at the strobe after the search's large steps, enough to
turn a decision near the end of a pass (doc/design_notes.md, "vb not settled at the strobe").

**Settling.** The final code is applied 39 rising edges after rst_n is released (2 wait
clocks, 18 for pass A, 18 for pass B, 1 to average); the limit is 64 clocks. Measured from the
release to done crossing vdd/2: 38 or 39 clocks (cal bench, extracted core, tt, ss_cold and
ff_hot: `signoff sim signoff/nowla.toml cal --corner tt,ss_cold,ff_hot`, 2026-12-25). At
40 MHz that is 975 ns; from vdd reaching 1.08 V to a calibrated amplifier, about 3.0 us.

**After done.** code holds the final code, one above the passes' rounded mean,
min(63, (code_a + code_b + 3) >> 1) (section 6, "The systematic gm error"); cal_en = 0 (the replica's cascode gates at vss and Iref' off: the replica and
Iref' draw nothing, Rref's string stays on so vb does not move); chop stays 1; strobe stays
low (the comparator idles with no static current); done = 1; code_a and code_b hold the passes'
results. All of it holds until the next reset. The change from calibration to run moves V(vb)
by at most 48 uV 100 ns after cal_en falls (ff_hot; limit 110 uV, 0.1 LSB; row
vb_step_at_done, benches/bias/edge.sp, schematic blocks, CI run 1), and the held code's static
state equals the end of the calibration run within 2 uV (row cal_settled, CI run 1). After
done the RF path is static: the amplifier's figures are those of a fixed bias.

**clip.** clip = 1 (with done) says that pass A or pass B ended at code 0 or 63: the trim range
was not enough for that pass. The final code is still the mean of the two passes and is
applied; the user decides what a clipped calibration means for the system. Where it was seen:
one pass of 80 at ss, 85 C, 1.08 V with bcs passives under mismatch (seed 6, pass B at 63,
gm +2.69 %; `make range-ends`, schematic, 2026-12-26, commit 08ef060). None clipped at the
crossings (`make crossings`, doc/crossings.md) or in 200 seeds at ss_cold (`make
mismatch-200`, schematic, 2026-12-26, commit 08ef060).

**RF ports.** rfin and rfout are 50 ohm and AC coupled inside (Cin, Cout). Lg, Ls and Ld are
the user's coils; every figure here was simulated with 2.7, 0.4 and 2.1 nH, Q = 10 at
5.5 GHz, and with route loads of 30 fF (g), 20 fF (s), 20 fF (d) and 30 fF (rfout) to vss.

## 5. Results

The table between the two marker lines below is written by tools/datasheet_plots.py from one
`signoff run signoff/nowla.toml`, the whole configuration: every row at every corner that it
names, with its limit, value, margin and source; the run folder, signoff's version and
verdict and the run's date stand above the table. The source column names the netlist that
the row's bench simulated: **extracted core** is the drawn nowla_core (Magic extraction,
capacitance only) with nowla_iref, nowla_gmref, nowla_comparator and nowla_top (coils, kit
buffers, route loads) as schematics, for every bench that lists nowla_core; **schematic** is
every cell from cells/, for the benches that list no core (the bias and comparator blocks'
benches) and for the mismatch and iip3 benches, which include the schematic core themselves;
**model** is the Verilog-A model, fitted on and compared
with the extracted core at the same corner; **logic** is the RTL's bench in Icarus and
**flow** the kit's OpenROAD flow. (signoff labels a row "schematic" while any cell that its
bench lists has no layout; nowla_iref, nowla_gmref and nowla_comparator have none, so that
label is right until they are drawn; the Source column here names the core's netlist.)

<!-- results: generated by tools/datasheet_plots.py -->
Generated by `python3 tools/datasheet_plots.py CLONE/build/signoff/nowla --code-sweep CLONE/build/code_sweep/tt CLONE/build/code_sweep/ss_cold CLONE/build/code_sweep/ff_hot` from the `signoff run signoff/nowla.toml` of 2026-12-25 16:27 UTC (signoff 1.6c, verdict PASS; commit 7ea252d ("Range ends and crossings rerun on the new Rs, span and nb diode (doc/..."), folder CLONE/build/signoff/nowla (CLONE: another checkout, such as CI's clean clone)); do not edit by hand.

| Row | Where | Limit | Value | Margin | Unit | Source | Run folder |
|---|---|---|---|---|---|---|---|
| s21 | tt | at least 10 | 14.849 | +4.849 | dB | extracted core | spec/rf/tt |
| s21 | ss_cold | at least 10 | 15.095 | +5.095 | dB | extracted core | spec/rf/ss_cold |
| s21 | ff_hot | at least 10 | 15.07 | +5.07 | dB | extracted core | spec/rf/ff_hot |
| nf | tt | at most 5 | 2.0934 | +2.907 | dB | extracted core | spec/rf/tt |
| nf | ss_cold | at most 5 | 1.7453 | +3.255 | dB | extracted core | spec/rf/ss_cold |
| nf | ff_hot | at most 5 | 2.3266 | +2.673 | dB | extracted core | spec/rf/ff_hot |
| s11 | tt | at most -7 | -15.598 | +8.598 | dB | extracted core | spec/rf/tt |
| s11 | ss_cold | at most -7 | -15.242 | +8.242 | dB | extracted core | spec/rf/ss_cold |
| s11 | ff_hot | at most -7 | -15.531 | +8.531 | dB | extracted core | spec/rf/ff_hot |
| stability | tt | at least 1.0001 | 11.513 | +10.51 |  | extracted core | spec/rf/tt |
| stability | ss_cold | at least 1.0001 | 11.273 | +10.27 |  | extracted core | spec/rf/ss_cold |
| stability | ff_hot | at least 1.0001 | 11.886 | +10.89 |  | extracted core | spec/rf/ff_hot |
| cal_clocks | tt | at most 64 | 38 | +26 | clocks | extracted core | spec/cal/tt |
| cal_clocks | ss_cold | at most 64 | 38 | +26 | clocks | extracted core | spec/cal/ss_cold |
| cal_clocks | ff_hot | at most 64 | 39 | +25 | clocks | extracted core | spec/cal/ff_hot |
| replica_gm | tt | at most 5 | 0.75161 | +4.248 | % | extracted core | spec/cal/tt |
| replica_gm | ss_cold | at most 5 | 0.18682 | +4.813 | % | extracted core | spec/cal/ss_cold |
| replica_gm | ff_hot | at most 5 | 0.21979 | +4.78 | % | extracted core | spec/cal/ff_hot |
| gm_mismatch | ss_cold, mean of 40 samples | at least 0.95 | 1 | +0.05 |  | schematic | spec/mismatch/ss_cold_sample_* (40) |
| model_gm_error | tt | at least 10 | 14.778 | +4.778 | dB | model | spec/model/tt |
| model_gm_error | ss_cold | at least 10 | 14.951 | +4.951 | dB | model | spec/model/ss_cold |
| model_gm_error | ff_hot | at least 10 | 15.036 | +5.036 | dB | model | spec/model/ff_hot |
| power | tt | at most 25 | 12.378 | +12.62 | mW | extracted core | spec/power/tt |
| model_s21 | tt | at most 0.5 | 0.13206 | +0.3679 | dB | model | spec/model/tt |
| model_s21 | ss_cold | at most 0.5 | 0.080485 | +0.4195 | dB | model | spec/model/ss_cold |
| model_s21 | ff_hot | at most 0.5 | 0.18205 | +0.3179 | dB | model | spec/model/ff_hot |
| function_tt | tt | at least 10 | 14.683 | +4.683 | dB | extracted core | spec/whole/tt |
| function | tt | at least 10 | 14.683 | +4.683 | dB | extracted core | spec/whole/tt |
| function | ss_cold | at least 10 | 14.905 | +4.905 | dB | extracted core | spec/whole/ss_cold |
| function | ff_hot | at least 10 | 14.919 | +4.919 | dB | extracted core | spec/whole/ff_hot |
| startup | tt | 95 to 105 | 100 | +5 | % | schematic | spec/startup/tt |
| startup | ss_cold | 95 to 105 | 100 | +5 | % | schematic | spec/startup/ss_cold |
| startup | ff_hot | 95 to 105 | 100 | +5 | % | schematic | spec/startup/ff_hot |
| logic_bench | tt | at most 0 | 0 | +0 |  | logic | spec/logic/tt |
| logic_reset | tt | at most 0 | 0 | +0 |  | logic | spec/logic/tt |
| flow_drc | tt | at most 0 | 0 | +0 |  | flow | spec/flow/tt |
| flow_slack_slow | tt | at least 0 | 0.3209 | +0.3209 | ns | flow | spec/flow/tt |
| flow_slack_fast | tt | at least 0 | 0.0779 | +0.0779 | ns | flow | spec/flow/tt |
| iip3 (stretch) | tt | at least -12 | -6.6858 | +5.314 | dBm | schematic | spec/iip3/tt |
| cmp_decides_p1mv | tt | at least 1 | 1 | +0 |  | schematic | spec/cmp_dec/tt |
| cmp_decides_p1mv | ss_cold | at least 1 | 1 | +0 |  | schematic | spec/cmp_dec/ss_cold |
| cmp_decides_p1mv | ff_hot | at least 1 | 1 | +0 |  | schematic | spec/cmp_dec/ff_hot |
| cmp_decides_m1mv | tt | at most 0 | 0 | +0 |  | schematic | spec/cmp_dec/tt |
| cmp_decides_m1mv | ss_cold | at most 0 | 0 | +0 |  | schematic | spec/cmp_dec/ss_cold |
| cmp_decides_m1mv | ff_hot | at most 0 | 0 | +0 |  | schematic | spec/cmp_dec/ff_hot |
| cal_settled | tt | at most 2 | 0.001 | +1.999 | mV | extracted core | spec/cal/tt |
| cal_settled | ss_cold | at most 2 | 0.001 | +1.999 | mV | extracted core | spec/cal/ss_cold |
| cal_settled | ff_hot | at most 2 | 0.002 | +1.998 | mV | extracted core | spec/cal/ff_hot |
| vb_step_at_done | tt | -110 to 110 | 25.7 | +84.3 | uV | extracted core | spec/bias_edge/tt |
| vb_step_at_done | ss_cold | -110 to 110 | 10.1 | +99.9 | uV | extracted core | spec/bias_edge/ss_cold |
| vb_step_at_done | ff_hot | -110 to 110 | -48 | +62 | uV | extracted core | spec/bias_edge/ff_hot |
| cmp_noise | tt | at most 500 | 234.48 | +265.5 | uV | schematic | spec/cmp_noise/tt |
| cmp_noise | ss_cold | at most 500 | 327.88 | +172.1 | uV | schematic | spec/cmp_noise/ss_cold |
| cmp_noise | ff_hot | at most 500 | 220.59 | +279.4 | uV | schematic | spec/cmp_noise/ff_hot |
| bias_power | tt | at most 1 | 0.84594 | +0.1541 | mW | schematic | spec/bias_dc/tt |
| irefp_copy | tt | at most 1 | 0.002 | +0.998 | % | schematic | spec/bias_dc/tt |
| irefp_copy | ss_cold | at most 1 | 0.4619 | +0.5381 | % | schematic | spec/bias_dc/ss_cold |
| irefp_copy | ff_hot | at most 1 | 0.454 | +0.546 | % | schematic | spec/bias_dc/ff_hot |

Margin: in the row's unit, positive inside the limit (value - min, max - value, the smaller for a row with both). Source: the netlist that the row's bench simulated, from the bench's cells in signoff/nowla.toml: a bench that lists nowla_core simulates the extracted core (capacitance only), unless the run folder's cells.spice holds the schematic core; iip3 and mismatch include the schematic core themselves; model is the Verilog-A model, fitted on and compared with the extracted core at the same corner; logic runs in Icarus and flow in the kit's OpenROAD flow. signoff's spec/values.csv labels a row 'schematic' while any cell that its bench lists has no layout (nowla_iref, nowla_gmref and nowla_comparator have none): right, but it does not tell which core was simulated, so that column is not used here.
<!-- end results -->

The plots below are drawn by tools/datasheet_plots.py from the same run (the gm and gain
curves from `signoff sim` runs of the code_sweep bench), and doc/layout.png by
tools/layout_png.py; each plot's caption, with its bench, corners, run and source, is in
doc/datasheet/plots.md.

![S-parameters](datasheet/sparams.png)

![Noise figure](datasheet/nf.png)

![gm and gain against the DAC code](datasheet/gm_gain_code.png)

![gm error under mismatch](datasheet/gm_error_hist.png)

![Two-tone output spectrum](datasheet/two_tone.png)

![The drawn core, nowla_core (make layout-png)](layout.png)

## 6. The calibration

### The comparison

MA and MB are copies of the core pair scaled 1/N (N = 10). nowla_gmref biases them at
ga = vb - dV/2 and gb = vb + dV/2, with dV = Iref\*Rref, so their drain currents differ by
about gm\*dV, where gm is the replica's transconductance at vb (the pair's slope
(IB - IA)/dV reads about 0.6 % above gm at vb for dV = 125 mV, the curvature of ID(VGS): a DC
bench of the replica at tt, doc/design_notes.md). Iref' (a copy of Iref) is sunk
from xa, the low-current side. With equal loads RL to vdd,

    V(xa) - V(xb) = RL*(IB - IA) - RL*Iref' = RL*Iref*(gm*Rref - 1)

so the comparator's decision says whether gm\*Rref is above 1. The comparison needs no
absolute voltage or current: Iref cancels, and what is left is the ratio of the replica's gm
to 1/Rref, an rppd resistor (250 ohm at tt). The core's M1 is ten replica instances wide at
the same gate voltage, so the core ends at gm = N/Rref: about 36.7 mS at ss_cold (the mismatch
runs read Rref at 271 to 275 ohm), 40.0 mS at tt (Rref 250.2 ohm in the cal bench), 44.4 mS at
ss, 85 C with bcs resistors (held-code DC runs, doc/design_notes.md).

dV comes from Iref of the constant-gm reference, whose current follows N/Rref: 104.9 mV at
ss_cold, 127.0 mV at tt and 148.1 mV at ff_hot (dv_mv of benches/bias/dc.sp, `signoff sim
signoff/nowla.toml bias_dc --corner C`, schematic, 2026-12-25, commit 045a2d0), so the
comparison signal does not fall with the supply.

### The search (rtl/nowla_cal.sv)

After rst_n is released: two wait clocks at code 32 (cal_en = 1: replica and Iref' on), then
pass A (chop = 0) and pass B (chop = 1), each a 6-bit successive approximation from the MSB,
three clocks a bit: the edge that applies a trial code (the bit under test set) leaves strobe
low, and so does the next (two clocks for vb and the replica to settle); the edge after raises
strobe and the comparator decides; the edge after that reads cmp, keeps or clears the bit,
lowers strobe and applies the next trial. In pass A, cmp = 1 means gm above
target and the bit is cleared; in pass B the replica's gates and Iref''s side are swapped, so
cmp = 1 means gm below target and the bit is kept. The final code is
min(63, (code_a + code_b + 3) >> 1) on an 8-bit sum, one above the passes' rounded mean (each
pass stops at the last code under the need, half a code low on average), applied at edge 39
with cal_en = 0 and done = 1.

Why two passes: with e = the pair's VT mismatch over dV and o = the comparator's offset and the
loads' mismatch over RL\*Iref, pass A settles at gm0\*(1 - o)/(1 + e) and pass B at
gm0\*(1 + o)/(1 - e); their mean cancels offset and pair mismatch to first order. The residue is
one-sided (averaging codes averages currents, and ID grows as gm^1.64 near IC = 5):
about 1.32\*e^2 + 0.32\*o^2 + 1.64\*o\*e. With the comparator's input shifted by +5 mV or -5 mV
the passes split by 4 codes (18 and 22 at ss_cold, 19 and 23 at tt with 1.08 V) and the final
code is 21 at ss_cold, as unshifted (CI run 1), and 22 at tt with 1.08 V; gm error +0.28 and
+0.44 % (`make cal-offset`, schematic, 2026-12-25, commit 7ea252d, doc/cal_offset.md).

### Codes at the corners and at the crossings

The DAC code that the search finds is the trim the process, supply and temperature need. At
the crossings of the ranges (`make crossings` with the cal bench on the extracted core:
`python3 benches/crossings.py -j 2 --extracted cal bias_dc`, 2026-12-25, commit 6a7e81c,
doc/crossings.md), 16 points {ss, ff} x {-40, 85 C} x {1.08, 1.32 V}, each process with its
own passives and against them, and tt, sf and fs at 27 C and 1.2 V:

| point | code | code_a / code_b | clip | gm error |
|---|---|---|---|---|
| ff_hot, -40 C, 1.08 V | 21 | 20 / 20 | 0 | -0.39 % |
| ff_hot, -40 C, 1.32 V | 18 | 17 / 17 | 0 | -1.87 % |
| ff_hot, 85 C, 1.08 V | 25 | 24 / 24 | 0 | +0.61 % |
| ff_hot, 85 C, 1.32 V | 21 | 20 / 20 | 0 | -0.22 % |
| ff_wcs, -40 C, 1.08 V | 20 | 19 / 19 | 0 | -0.06 % |
| ff_wcs, -40 C, 1.32 V | 18 | 17 / 17 | 0 | -0.82 % |
| ff_wcs, 85 C, 1.08 V | 22 | 21 / 21 | 0 | +0.58 % |
| ff_wcs, 85 C, 1.32 V | 20 | 19 / 19 | 0 | +0.68 % |
| ss_bcs, -40 C, 1.08 V | 25 | 24 / 24 | 0 | +0.79 % |
| ss_bcs, -40 C, 1.32 V | 18 | 17 / 17 | 0 | -1.03 % |
| ss_bcs, 85 C, 1.08 V | 39 | 38 / 38 | 0 | +0.82 % |
| ss_bcs, 85 C, 1.32 V | 22 | 20 / 21 | 0 | +0.01 % |
| ss_cold, -40 C, 1.08 V | 21 | 19 / 20 | 0 | +0.19 % |
| ss_cold, -40 C, 1.32 V | 17 | 16 / 16 | 0 | -0.74 % |
| ss_cold, 85 C, 1.08 V | 26 | 25 / 25 | 0 | +0.42 % |
| ss_cold, 85 C, 1.32 V | 20 | 19 / 19 | 0 | +0.92 % |
| fs, 27 C, 1.20 V | 19 | 18 / 18 | 0 | -0.82 % |
| sf, 27 C, 1.20 V | 19 | 18 / 18 | 0 | -0.89 % |
| tt, 27 C, 1.20 V | 19 | 18 / 18 | 0 | -0.75 % |

(ss_cold and ff_hot carry their own passives, wcs and bcs; ss_bcs and ff_wcs set the passives
against the transistors. The final code is one above the passes' rounded mean.) Every code
lies within 17 to 39 (the target: 10 to 53), no pass clips, the clocks are 38 or 39, and the
core's gm ends within -1.87 to +0.92 % of N/Rref at every point (the aim: +-2 %; the
replica_gm row's limit: 5 %). Before the replica's source resistor was made of rppd and the
trim's span widened (section 6, "The systematic gm error"), the same points gave -2.83 to +1.03 %, three cold points with
bcs passives outside +-2 %; before the headroom fix (doc/sizing.md, "Headroom of M1") the
point ss, 85 C, 1.08 V with bcs passives clipped at 63, and it now ends at 39. The other
benches' rows at the crossings (rf, startup, cmp_dec, bias_dc) are in doc/crossings.md.

### What the replica_gm row judges, and the replica pair's own slope

The row replica_gm (limit 5 %) reads cal.replica_gm_err_pct: the core's gm, measured in the
held state after done (cal_en 0, chop 1; AC at 100 MHz from the input port), against its
target N/Rref (Rref a copy of the rppd string at the corner): |gm_core\*Rref/N - 1|. It is
the figure that the amplifier's gain follows, not the replica's own. Beside it the cal bench
prints the replica pair's own slope at the calibrated code with cal_en 1 and strobe low, in
both chop states (a: chop 0, pass A; b: chop 1, pass B), from two DC operating points of
nowla_top, probed on the core's ports ga, gb, xa and xb only (the names hold in the
extracted netlist): point 1 as the calibration has it (V(gb) - V(ga) = dV), point 2 with a
current from gb into ga that brings V(gb) - V(ga) to about 0. The drains' voltages are turned
into the pair's currents by the drains' own 2 x 2 impedance (AC at 1 kHz at each point).

- gm_rep_a_ms, gm_rep_b_ms: the change of the difference of the two drain currents (the
  device on gb minus the one on ga) over the change of V(gb) - V(ga) from point 2 to point 1:
  the slope that the comparison weighs; replica_pair_err_a_pct and _b_pct =
  100\*(gm_rep\*Rref - 1).
- gm_rep_vb_a_ms, gm_rep_vb_b_ms: the pair's small-signal slope at point 2, both gates near
  vb: the replica's own gm at the core's bias; replica_vb_err_a_pct and _b_pct against 1/Rref.

The cal bench in CI run 1 (extracted core, 2026-12-25, commit 7ea252d; section 5's run):

| corner | code (passes) | Rref (ohm) | row replica_gm: gm_core\*Rref/N - 1 | pair slope, dV to 0 (a / b) | replica gm at vb (a / b) |
|---|---|---|---|---|---|
| tt | 19 (18, 18) | 250.16 | -0.75 % (39.67 mS) | -0.21 / -0.21 % (3.989 mS) | -0.51 / -0.51 % (3.977 mS) |
| ss_cold | 21 (19, 20) | 271.63 | +0.19 % (36.88 mS) | +0.16 / +0.16 % (3.687 mS) | +0.83 / +0.83 % (3.712 mS) |
| ff_hot | 21 (20, 20) | 228.88 | -0.22 % (43.59 mS) | +0.29 / +0.29 % (4.382 mS) | +0.10 / +0.10 % (4.373 mS) |

Without mismatch the two chop states read the same. The three columns split the row's error
into three parts at the final code, which is one above the passes' rounded mean: the
comparison's own residue (the pair's slope against 1/Rref: the code step, about 1.6 % of gm
at tt, Iref' against Iref and the loads), -0.21 to +0.29 %; the bend of the pair's current
difference over dV (the replica's gm at vb against its slope over dV: -0.30, +0.67 and
-0.19 % at tt, ss_cold and ff_hot; +0.2, +0.6 and +1.8 % on the core before M2 was doubled, a
run of the bench of commit 4b29baf); and the core against N replicas at the same bias, -0.24,
-0.64 and -0.32 %: the core's source-loss body term (about -0.7 %) less what Rs's 0.9 ohm
over N\*R(Ls)/2 takes back (next section; -1.1, -1.8 and -0.9 % with Rs of rsil). In the
previous CI runs the row read -0.97, -0.91 and -0.84 % (commit 091e279: Rs of rsil, base 32,
codes 20, 21 and 23) and -2.04, -3.02 and -0.84 % (commit f1f329c: one settling clock, the
passes' mean as the final code). A small-signal slope taken at dV itself is not what the
comparison weighs: at ff_hot it read -4.2 % (a first version of the bench, the core before M2
was doubled).

### The systematic gm error

With no mismatch, what is left of the core's gm against N/Rref after the search has these
parts (doc/design_notes.md has the runs):

| part | size | cause | held by |
|---|---|---|---|
| the search's stop | 0 to -1 code (about half a code low on average) | each pass keeps the last code under the need | the final code one above the passes' rounded mean |
| vb's settling at the strobe | up to 2 codes, now under 0.5 | vb loaded by the gate network through Rbias (24 ns) and kicked through the Iref stacks' cascode gates | three clocks a bit (two settling clocks) |
| Rs against the coil's loss | -2.8 to +1.0 % with Rs of rsil | the replica's Rs gives the pair the DC drop that Ls's loss gives M1; the coil's model holds a fixed 1.38 ohm while rsil moved -31 to +32 % with the passives' corner and its +3100 ppm/K, so the replicas' VGS moved against M1's (about 1 % of gm an ohm in the cold) | Rs of four rppd, within 7.15 to 8.44 ohm over the corners and temperature |
| the core's source loss | -0.7 % | the core's gm is read with its source on Ls's 1.38 ohm loss, its body at vss (gmb/gm = 0.124); the replica's shared Rs carries no difference | Rs 0.9 ohm above N\*R(Ls)/2, with the final code's one code up |
| what is left | -1.87 to +0.92 % at the crossings | the pair's secant over dV against the core's tangent at vb, the code step (about 1.6 % of gm at tt), Rs's own corner (+-8 %) | not held further |

On the extracted core the crossings now give -1.87 to +0.92 % (table above; -2.83 to
+1.03 % before Rs was made of rppd and the span widened). Under mismatch the range ends'
means lie within -0.03 to +1.19 % (next section).

### Range ends under mismatch

`make range-ends` (the DC mismatch bench, schematic, 40 seeds at each of the four range ends
of signoff/nowla_ends.toml, 2026-12-26, commit 08ef060, doc/range_ends.md; the same figures
as the run of 2026-12-25 on commit 6a7e81c, whose product netlists are the same):

| end | within 8 % | within 4 % | gm error | worst | final codes | clipped passes (of 80) |
|---|---|---|---|---|---|---|
| ss, 85 C, 1.08 V, wcs | 40 of 40 | 40 of 40 | +1.19 +- 1.19 % | +3.67 % | 19 to 35 | 0 |
| ss, 85 C, 1.08 V, bcs | 40 of 40 | 40 of 40 | +0.54 +- 1.07 % | +2.69 % | 30 to 48 | 1 |
| ff, -40 C, 1.32 V, bcs | 40 of 40 | 40 of 40 | -0.03 +- 1.65 % | +3.51 % | 10 to 29 | 0 |
| ff, -40 C, 1.32 V, wcs | 40 of 40 | **37 of 40** | +1.04 +- 1.70 % | +5.61 % | 10 to 29 | 0 |

No final code sits at 0 or 63, and the passes lie within 8 to 63 (one pass at 63, seed 6 at ss,
85 C, 1.08 V, bcs). Three ends meet the +-4 % target (at least 39 of 40); ff, -40 C, 1.32 V
with wcs passives misses it with 37 (signoff/pending: nowla_ends:spec:gm_within_4pct): its
mean sits 1 % high (Rs at its wcs value) and its spread is the widest of the four, so three
seeds end 4.3 to 5.6 % over the target. Before the replica's source resistor was made of rppd
and the trim's span widened (doc/sizing.md, "The replica's source resistor and the trim's
span"), the four ends gave 39, 40, 35 and 37 of 40 within 4 % and 0, 3, 0 and 2 clipped
passes. CI runs seeds 1 to 20 of these (signoff/nowla_ends.toml).

### Mismatch at ss_cold

The specification's row: at 1.08 V, slow, -40 C, with mismatch, the core's gm ends within 8 %
of N/Rref in at least 38 of 40 seeds. The row's bench is a DC trim search, one ngspice run a
sample (benches/mismatch_dc.py, doc/mismatch.md): the sample's comparator offset by bisection
with its own strobe, the logic's two passes replayed at held codes, and the core's gm at
100 MHz against the sample's own Rref. It is on the schematic, as the specification sets it.

| run | seeds | within 8 % | gm error | worst | clipped passes | source |
|---|---|---|---|---|---|---|
| the row: fixed seeds 1..40 (`signoff sim signoff/nowla.toml mismatch --corner ss_cold --samples 40`, doc/mismatch.md; CI run 1 met the row with the same figures, 2026-12-25, commit 7ea252d; new draws with Rs of rppd and the narrower M3) | 40 | 40 of 40 | +1.07 +- 1.52 % | +4.44 % | 0 | schematic |
| `make mismatch-200` (doc/mismatch_200.md; 2026-12-26, commit 08ef060, the same product netlists as the row's run) | 200 | 200 of 200 | +1.43 +- 1.48 % | +5.26 % | 0 | schematic |
| `make mismatch-tran` (the transient calibration with the logic in Icarus; stopped after 22 of 40 seeds) | 22 | 22 of 22 | -1.18 +- 1.23 % | -3.18 % | 0 | extracted |

In a first 200-seed run, seed 48 stopped without a figure: one trial's operating point found
no solution at the comparator's SR latch, which holds either state while the strobe is low.
The deck now gives the latch's output an initial guess, and the run repeated with it has a
figure for every seed (`make mismatch-200`, schematic, 2026-12-24; doc/design_notes.md). Its
rerun on the present design (2026-12-26, commit 08ef060) has a figure for every seed, 189 of
200 within 4 %, and final codes from 8 to 43. In the 40-seed row (commit
7ea252d) the comparator's offset is -0.57 +- 1.17 mV and the final codes lie from 12 to 33;
in an earlier run of it dV ranged from 90 to 128 mV over the trials (under the plan's 100 mV
in some seeds, signoff/pending: dv_mismatch_ss_cold). The transient run's seeds are not the DC run's draws
(the extracted core has other devices), so the tables compare as spreads. The same seeds through both benches, on the
schematic (2 at ss_cold and 8 at ff, -40 C, 1.32 V, wcs; commit 5689ed8, doc/mismatch.md, "The
DC search beside the transient loop"), end within one final code of each other and give the
same verdict against 8 % and 4 % on every seed, but the loop ends one code lower in 5 of the
10 seeds and one higher in 1 (signoff/pending: dc_search_vs_loop).

### Time to done

39 clocks of 25 ns after rst_n's release, 975 ns (section 4), measured as 38 or 39 clocks at
tt, ss_cold and ff_hot (extracted core) and at the crossings (doc/crossings.md). With the
contract's 2 us of reset after vdd reaches 1.08 V, the amplifier is calibrated about 3.0 us
after that point. During the search the replica and Iref'
add about 1.7 mA (2 mW, the plan's figure) for under 1 us.

### Why vc (the supply term of the trim)

Before vc, the cascode gates sat at vdd: M1's drain was at vdd - VGS2 and its VDS grew with the
supply, while M3 (a diode, VDS = VGS) did not follow; at a given V(vb) the core's gm rose by
about 11 % from 1.08 to 1.32 V (held-code DC runs at tt, schematic), and the needed code moved
15 codes (17 to 24 over the crossings). With vc (two stacked VGS of 1 um devices, fed by 8 DAC
units) on M2, on the replica's cut driver and on M3's new cascode M3c, M1, the replica and M3
share one VDS (about 0.41 V at 1.32 V, tt), and the codes at the crossings span 20 to 47
instead of 16 to 49 (`make crossings`, schematic). What is left at 85 C between 1.08 and
1.32 V (11 codes at ff, 15 at ss) is the clamp at 1.08 V, where the stack cannot reach its
value and vc follows vdd, and the DAC's own headroom there. The systematic gm error at the
crossings is -2.83 to +1.03 % on the extracted core (table above).

## 7. The blocks

Currents and voltages in this section are at tt, 1.2 V, 27 C, schematic, unless a run is
named; the bias blocks' figures come from benches/bias/dc.sp at the time each block was sized.
Each device's short reason stands beside it in cells/; this section gives the reasons in full.

### nowla_cascode

The signal stage: M1, common source with inductive degeneration (Ls at s), and M2, its cascode.
Re(Zin) = gm\*Ls/Cgs = wT\*Ls = 50 ohm, and Lg + Ls resonate the gate's capacitance at 5.5 GHz.

| device | size | reason |
|---|---|---|
| M1 | 20 x (w 8 um, 4 fingers of 2 um), l 0.13 um: 160 um | the inversion-coefficient sizing below; 20 repeated instances of the replica's own 8 um device, so the 1/10 ratio is exact and the length mismatch averages over 20 draws (no m=) |
| M2 | 8 x (w 40 um, 20 fingers), l 0.13 um: 320 um, gate at vc | twice M1's width: at 1.08 V vc sits near the supply, so M1's VDS is vc - VGS2, and the wider cascode's lower VGS2 keeps M1 out of triode at the trim's hardest legal point (135 mV above its saturation voltage at the need, against 43 mV at code 63 with M2 of M1's width: doc/sizing.md, "Headroom of M1"); it isolates Cgd1 (Miller) for reverse isolation; its drain capacitance lowers the drain resonance (S21 at tt 0.7 dB lower, schematic); matching does not matter here, the replica and M3c copy its density |
| Cin | cmim 38 x 38 um, about 2.2 pF | DC block: ten times Cgs, so it moves the input resonance by under 5 % |
| Rbias | rppd 0.5 x 19 um, about 10 kohm | gate bias from vb: 200 times the source resistance, so its noise adds under 0.05 dB of NF; with Cin its corner is far below 5.5 GHz |
| RD | rppd 2 x 1.48 um, 210 ohm by design | in parallel with Ld's loss (Rp = Q\*w\*L, about 0.73 kohm for 2.1 nH) it sets the drain load, so S21 near 15 dB (14.85 to 15.10 dB, extracted, CI run 1; 15.92 to 16.24 dB with M2 of M1's width and Ld 2.7 nH, the previous CI run), and damps the drain resonance for Rollett K |

**Sizing by the inversion coefficient** (doc/sizing.md, `make sizing`: schematic, tt, 27 C,
VDS = 0.5 V). The kit's sg13_lv_nmos gives n = 1.349 and Ispec = 0.549 uA a square (from
gm\*UT/ID against ID). At ID = 4.3 mA the table of L and IC gives, for L = 0.13 um and IC = 6:
W = 170 um, VGS = 0.625 V, gm = 40.9 mS, Cgg = 211 fF, fT = 30.8 GHz, Ls = 0.26 nH,
Lg = 3.71 nH and a noise figure of 1.84 dB for the matched stage with Q = 10 coils. The
shortest L gives the highest fT for the current, so the smallest Cgs for the gm that the
calibration sets (N/Rref, near 40 mS). Lower IC buys little NF here (1.67 dB at IC = 4) and
costs width, Cgs and drain capacitance (W grows as 1/IC); higher IC loses gm/ID (IC = 8: 36.8 mS
for the same current), so the 40 mS would cost more than the 6 mW budget. M1 is built as
160 um, 20 instances of the replica's 8 um device: IC near 6.4 at 4.3 mA.

**Gain and IIP3.** RD was 320 ohm in a first cut: S21 19.3 dB and a two-tone IIP3 of
-13.0 dBm at tt (schematic), below the -12 dBm stretch row, because the follower's output
swing sets the third-order products. RD = 210 ohm brings S21 near 15 to 16 dB: IIP3 -6.69 dBm
at tt (schematic, as the specification sets the row, CI run 1; -6.72, -6.76 and -7.29 dBm in
the three CI runs before). M1's VDS is about 0.41 V at 1.32 V (tt) with vc (section 6).

### nowla_follower

The source follower M4 drives 50 ohm from the cascode's drain; M5 is its current sink.

| device | size | reason |
|---|---|---|
| M4 | 4 x (w 40 um, 20 fingers), l 0.13 um: 160 um, drain at vdd | M1's density and length, so gm4 is near 40 mS: an output resistance 1/(gm + gmb) near 20 ohm against the 50 ohm load; voltage gain into 50 ohm near 0.6 (the source is not tied to its bulk) |
| M5 | 4 x (w 40 um, 20 fingers), l 0.13 um: 160 um, gate at vb | M1's width at vb (114 times M3, 1.4 um, at its length), so the follower's current follows the calibration; its VDS is V(fs) = vdd - VGS4, at least 0.35 V at 1.08 V against a saturation voltage near 0.15 V |
| Cout | cmim 45 x 45 um, about 3 pF | AC coupling: under 10 ohm at 5.5 GHz |

The plan budgets the follower at about 4.6 mA (5.5 mW) at tt; the measured whole is 12.38 mW
at tt after calibration (row power, extracted, CI run 1; code 19, one above the passes' 18).

### nowla_mirror

M3 turns the DAC's current into vb, the gate bias of M1 (through Rbias), of the follower's M5
and, through nowla_gmref's centre tap, of the replica. The same block makes vc.

| device | size | reason |
|---|---|---|
| M3 | w 1.4 um, 2 fingers of 0.7 um, l 0.13 um | 1/114 of M1 at its length: one code is 1.5 times the step of the 2.1 um M3 before it, and with the DAC's 16-unit base the range spans the needs of every crossing with the passes' mismatch spread at both ends (doc/sizing.md, "The replica's source resistor and the trim's span"; doc/crossings.md, doc/range_ends.md); history: 2.76 um with a 48-unit base before M2 was doubled, then 2.1 um with 32 units |
| M3c | w 2.8 um, 4 fingers, l 0.13 um, gate at vc | M3's cascode at M2's density (twice M3): VDS3 = VDS1, so M3 and M1 share one drain voltage |
| Cvb | cmim 36 x 36 um, about 2 pF | bypass: with M3's 1/gm (near 1.5 kohm) a 3 ns time constant, so a code step settles in a fraction of a 25 ns clock; M3's noise is filtered above 80 MHz |
| Mik | pmos w 16 um (8 fingers), l 1 um, gate pb | 8 DAC units, about 8 uA into the vc stack |
| Mka, Mkb | nmos w 1 um, l 0.13 um, diodes in series (Mkb's body at vss as M2's) | vc = two VGS at high density: VDS1 = vc - VGS2 near 0.41 V at 1.32 V, and it tracks VGS over process and temperature; below about 1.15 V Mik runs out of headroom and vc follows vdd |
| Cvc | cmim 36 x 36 um, about 2 pF | the cascode gates' RF ground: near 15 ohm at 5.5 GHz |

M3 carries about 35 uA at tt (an estimate: 16 + 19 units of about 1 uA at code 19, the cal
bench's code in CI run 1) and vb sits near 0.65 V (held code 20, schematic, benches/sizing/held_code.sp). The vc stack was
chosen from held-code DC runs (schematic, 2026-12-24, doc/design_notes.md; need = the code
where the core's gm meets N/Rref):

| vc | tt 1.08 / 1.32 V | ss, 85 C, 1.08 / 1.32 V | ff, -40 C, 1.32 V | VDS1 at 1.32 V (tt) |
|---|---|---|---|---|
| vdd (before) | 34.8 / 19.7 | 43.3 / 22.6 | 20.1 | 0.59 V |
| fixed 1.1 V (ideal source) | 34.8 / 29.6 | | | 0.41 V |
| two stacked diodes, 1 um each | 38.5 / 28.8 | 47.9 / 31.0 | 30.1 | 0.43 V |
| the same, 2 um each | 44.6 / 37.4 | 54.7 / 40.6 | 37.8 | 0.34 V |
| 1 um stack and M3 cascoded at vc (built) | 24.1 / 19.0 | 30.7 / 20.4 | 21.0 | 0.41 V |

That table's needs are for the core before M2 was doubled (M2 4 x 40 um, M3 2.76 um, the
DAC's base 48 units); the built core's needs at every crossing are in doc/crossings.md.

### nowla_replica

MA and MB are copies of the core's M1 + M2 pair scaled 1/10: the same 8 um instance (two each),
the same cascode density with its gate at vc, and a source resistor that copies the DC drop of
Ls's series loss. While calibrating (tt) the two sides carry about 0.26 and 0.70 mA
(dV = 125 mV) and xa, xb sit near vdd - 0.3 V; after calibration the cascode gates go to vss
and the replica draws nothing.

| device | size | reason |
|---|---|---|
| XIc1/2, XIe1/2 | pmos 0.6 um, nmos 0.3 um, l 0.13 um | complements of chop and cal_en (full swing from kit buffers): minimum inverters |
| chop switches XSa\*, XSb\* | nmos 1 um, pmos 2 um, l 0.13 um, transmission gates | ga and gb sit at mid-rail (0.45 to 0.8 V); the switches carry no DC current, so their resistance leaves the gate voltages exact |
| MA1, MA2, MB1, MB2 | w 8 um, 4 fingers of 2 um, l 0.13 um | M1's instance, two a side: 16 um is 1/10 of M1; W\*L = 2.1 um2 a device, pair sigma(dVT) near 2.7 mV, which the chop takes out |
| Rs (XRs1..XRs4) | four rppd in parallel, w 10 um, l 0.93 um: 7.8 ohm | shared by both sides: N\*R(Ls)/2 = 6.9 ohm gives the core's DC drop on Ls's loss (1.38 ohm at 4.3 mA), and 0.9 ohm more takes up the core's body term (gmb\*R(Ls)) and the search's half code; the difference current, which carries gm, sees no degeneration (the pair's sum does not move with dV to first order). rppd with a third of its value in the heads stays within 7.15 to 8.44 ohm over the passives' corners and -40 to 85 C, as the coil's fixed R does; the first Rs, rsil 10 x 8 um, moved from 4.5 to 8.6 ohm and the calibrated gm with it, about 1 % an ohm in the cold (doc/sizing.md) |
| MA2c, MB2c | w 32 um, 16 fingers, l 0.13 um | the cascodes at M2's density (twice MA, MB); their gates are the cut |
| XIg1, XIg2 (cut driver) | pmos 2 um from vc, nmos 1 um to vss | cal_en = 1: the cascode gates at vc exactly (the PMOS carries no DC current), as M2's; cal_en = 0: at vss, which stops both drains with no switch in series |
| RLa, RLb | rppd 6 x 8.9 um, about 400 ohm | RL\*Iref = 200 mV at tt is the comparator's full scale, 100 times its 2 mV offset budget; their mismatch times the 0.4 V across them enters as comparator offset, so they are wide (a first cut of 2 um gave sigma near 6 mV) and lie side by side |
| CLa, CLb | cmim 26 x 26 um, about 1 pF, to vdd | hold the comparator's kickback (up to 5 mV differential behind 400 ohm alone) under 0.3 mV; RL\*C = 0.4 ns still settles within a trial clock |
| RSa, RSb (sense taps) | rsil 1 x 2 um, 22.9 ohm, drawn at the load heads | the comparator reads each head on a line that carries no DC (xas, xbs), while Iref' comes in on the force pins xa, xb: every ohm on the Iref' side between RL's head and the comparator's tap would move the calibrated gm by about +0.25 % (the Iref' drop over RL\*Iref'), and the drawn core's force lines hold a few ohms of Metal4 that a capacitance-only extraction does not show. A kit device because LVS takes no ideal element and a port cannot share a net with another; rsil for a small value in a small area; no DC flows, so its value and mismatch make no error; with the comparator's input it filters the kickback (a few ps). Both sides alike |

Two design points came from failures (doc/design_notes.md). A first cut cut the drains with
transmission gates in series; they dropped 0.46 V at the high-current side's 0.7 mA, that side's
cascode entered triode and the pair's slope read 8 % low (35.7 against 38.9 mS at tt). With
the cascode gates as the cut it reads 38.6 against 38.9 mS. And one source resistor per device
would degenerate the difference current by 1/(1 + gm\*Rs), 5.5 % for 11 ohm at 5 mS; the shared
resistor copies the DC drop without it. The sense taps were added for the review's finding that
DC flows in the comparator's lines (design review of the plan, P3): with 5 ohm added in each
force line the calibrated gm moves by +0.00 % (the code stays at 19; -0.003 % by the zero
crossings of the comparator's input over the codes), against +1.56 % (one code; +1.30 % by the
crossings) with the comparator on the force lines as before (`make force-line`, cal bench,
schematic, tt, 2026-12-26, commit 08ef060, doc/force_line.md). The load capacitors came from a calibration that ended
one code low at tt: the comparator's kickback, with unequal loads on xa and xb that swap with
chop, gave an error that flips with the input and so survives the averaging.

### nowla_dac

A 6-bit binary current DAC into vb: Idac = (16 + code)\*Iu, code = b5..b0, Iu about 1 uA at tt.
79 PMOS units (the nowla_iref unit, w 2 um, l 1 um), each its own instance so that every unit
draws its own mismatch: 16 always on, and groups of 1, 2, 4, 8, 16 and 32 switched by b0..b5.
cells/nowla_dac.spice is typed out by tools/gen_dac.py (`python3 tools/gen_dac.py`); edit the
script, never the netlist.

| device | size | reason |
|---|---|---|
| units XU_\* | pmos w 2 um, l 1 um | the reference's pb unit, so the DAC's current follows the reference's, which follows N/Rref |
| base (16 units) | | with M3 at 1.4 um the needed code sits near 19 at tt (doc/crossings.md gives every crossing): the span, (16 + 63)/16 = 4.9 in current, holds the needs of the crossings with the passes' spread under mismatch at both ends (doc/range_ends.md); history: 64, 48 and 32 units with M3 at 2.55, 2.76 and 2.1 um; 32 units spanned 3.0, and passes clipped at both ends (doc/sizing.md) |
| cascodes XC_\* | pmos l 0.5 um, 0.5 um of width a unit (2 uA/um, as the bias diode) | each group drains into its own cascode, and the cascode is the switch: its gate goes to pcs (on) through a transmission gate or to vdd (off) through a PMOS pull-up, so nothing sits in series but the cascode; an off group draws nothing and its units sit at VSD = 0 until switched on |
| XTN, XTP, XPU | 0.5 um, l 0.13 um | the transmission gate to pcs and the pull-up to vdd |
| XI_\* | kit inverter sg13g2_inv_1 | the complement of each bit |
| pcs stack: XMPF, XMNF, XMNP, XRPC, XMDP | pmos 30/3 um (about 5 uA), nmos diode 19/2.5 um, sink 15.2/2.5 um (4 uA), rppd 1 x 144 um (37.5 kohm), diode 6/1.5 um | pcs = vdd - 4 uA \* 37.5 kohm - VSG(diode), the same stack as inside nowla_iref with the same device sizes, so the units sit at the VSD of the reference's own pb devices (about 0.15 V); large and long devices for matching |
| XCPC | cmim 26 x 26 um, about 1 pF | holds pcs while gates switch |

The units keep VSD near 0.15 V (as in nowla_iref) and the cascode 0.15 V or more at the worst
case (ss, 1.08 V, -40 C, vb up to about 0.75 V). One LSB is 1/(16 + code) of the trimmed
current: 2.9 % at code 19, 5.3 % at code 3, 1.3 % at code 63. The DAC draws (16 + code)\*Iu
into vb plus 9 uA for its bias stack.

### nowla_iref

A constant-gm (beta-multiplier) current reference with an rppd resistor and a start-up
branch; it makes the biases of the DAC units, of the vc stack and of nowla_gmref. Its
operating current follows gm = const/Rs of the L = 0.13 um NMOS MN1, so Iu follows the current
that the core needs for gm = N/Rref (the same device law, the same rppd): in DAC units
(benches/bias/dc.sp, units_need) it moves -3 % / +6 % from tt to ff_hot / ss_cold.

**Outputs.** pb is the gate of the PMOS unit (w 2 um, l 1 um, source at vdd), which carries
Iu = 1 uA at tt when its VSD is held near 0.17 V (0.12 to 0.21 V over the corners); nb is the
gate of the NMOS unit (w 2 um, l 4 um), In = 4 uA at tt when its VDS is near 0.23 V (0.19 to
0.27 V). A consumer that needs accuracy holds that voltage with its own cascode and a local
bias stack built as here (the pc and ncb stacks), whose devices are large: their mismatch
moves the cascode gate, hence the unit's VSD and current (1 mV of VSD moves a unit by about
0.035 %).

| device | size | reason |
|---|---|---|
| MP1, MP2 | 20 pmos units each (4 instances of w 10 um, 5 fingers, l 1 um): 20 uA | the consumers' unit, so pb ratios hold and the instances' length draws average out |
| MPC1, MPC2 | pmos w 10 um, l 0.5 um | cascodes at 2 uA/um: low saturation voltage for 1.08 V; they hold MP1, MP2 at VSD near 0.17 V whatever vdd does |
| MN1 | nmos w 1.08 um, l 0.13 um | the gm-defining device, M1's length, at about 19 uA/um: 1.5 times the width that M1's current density would give, for matching; the corner tracking stays within a few per cent |
| MNC1, MNC2 | nmos w 4 um, l 0.13 um | cascodes (5 uA/um) holding MN1, MN2 drains near 0.3 V (drain-induced barrier lowering at 0.13 um) |
| MN2 | K = 64 repeated copies of MN1 | the large K puts about 0.2 V across Rs (K = 8: 0.14 V), so MN1's VT mismatch moves the current about half as much (sigma(Iu) near 6 % against 13 % with a 0.72 um MN1, 100 seeds) |
| Rs | rppd 1 x 37.7 um, 9.8 kohm | the same material as Rref, so gm(MN1)\*Rs is constant and Iu follows N/Rref; Iu = 1.0 uA at tt |
| nc stack: XMPN, XRNC, XMDN | pmos 10/1 um (5 uA), rppd 0.5 x 116 um (60 kohm), diode 1/0.13 um | the NMOS cascode gate: VGS of a diode at the cascodes' density plus 5 uA \* 60 kohm |
| pc stack: XRPC, XMDP, XMNP | rppd 1 x 144 um (37.5 kohm), pmos diode 6/1.5 um, sink 15.2/2.5 um (4.7 uA) | the PMOS cascode gate: vdd - 4.7 uA \* 37.5 kohm - VSG; the same stack sets the VSD of nowla_gmref's Iref source and of the DAC units, so its devices are large (sigma of pc near 2 mV); the sink mirrors the ncb diode, fed from pb alone, so pc cannot wait on nb |
| nb branch: XMPB (64 pmos units), XMNB (16 nmos units), XMPCB, XMNCB, XMSWB | pmos 16 x (8/1 um); nmos 16 x (2/4 um); cascodes 30.4/0.5 um pmos and 60.8/0.5 um nmos; switch 2.56/0.13 um | nb's diode and its feeder against nowla_gmref's Iref source and sink set the error current into vb, so they are large (sigma near 0.25 % each); 64 units and not 32 for nb's 1/gm (about 2 kohm at ff_hot): while calibrating nb also carries the Iref' copy's gate current (about 6 nA at ff_hot, 1000 um2 of gate), which lowers nb and the Iref sink's current, and the sink's step lands on vb at done (row vb_step_at_done; doc/design_notes.md); the cascode bias (ncb) and the series switch copy those in front of nowla_gmref's sinks, so nb's devices and the sinks see one VDS (about 0.23 V); the two cascodes are 5 % narrower (PMOS) and 25 % wider (NMOS) than scaled copies, since their drains sit at nb (about 0.44 V) and not at gb or ga: this offsets their DIBL (source minus sink within 0.5 % of Iref, no mismatch) |
| ncb stack: XMPNB, XRNCB, XMDNB | pmos 30/3 um (90 um2), rppd 1 x 260 um (68 kohm, 260 um2), diode 19/2.5 um (48 um2) | the NMOS cascode gate VGS + 5.6 uA \* 68 kohm, the same stack as ncs in nowla_gmref; 1 mV on ncb moves the diode's VDS, hence In, by about 0.035 % |
| start-up: XMSU, XMSD, XMK1, XMK2 | pmos 0.15/10 um; nmos 1/1 um; kicks 1/0.13 and 0.5/0.13 um | with no current, nc (a diode stack that cannot float high) stays near vss, XMSU pulls st high and XMK1, XMK2 pull pb and pc low; once nc is up XMSD (several uA) holds st near vss and the kicks let go; XMSU, l = 10 um, passes well under 1 uA |

Currents at tt, 1.2 V (benches/bias/dc.sp): two core branches of 20 uA, the nc and ncb
stacks 5.3 and 5.6 uA, the pc stack 4.7 uA, the nb branch 64 uA, the start-up pull-up 0.6 uA:
121 uA (145 uW). Mismatch at tt (20 seeds): sigma(Iu) 5.4 %, set by MN1 against MN2 over the
0.2 V on Rs. Start-up: benches/startup.sp (a 1 us supply ramp from 0 V on every node, with the
DAC, nowla_gmref and the mirror as loads): 100 % at every corner and crossing. Two first cuts
started into dead states (one cascode-bias branch waited for current from another that waited
for it; a start-up sense node floated high): the bias branches are now fed independently, and
the sense node nc is a diode stack.

### nowla_gmref

Rref, 250 ohm of rppd in two 125 ohm halves with the centre tap at vb, carries Iref from a
cascoded PMOS source (500 units at pb) into gb, through both halves to ga, into a cascoded NMOS
sink (125 units at nb). It is always on: dV = V(gb) - V(ga) = Iref\*Rref. Iref' is a second
cascoded NMOS sink, a copy of the Iref sink: with cal_en = 1 it sinks from xa (chop = 0) or from
xb (chop = 1) through a switch in its path; with cal_en = 0 both switches are open and Iref'
draws nothing, while the Rref string keeps flowing so vb does not move. Currents at tt
(benches/bias/dc.sp): Iref 0.51 mA (dV 127 mV), Iref' 0.51 mA while cal_en = 1, the cascode
bias stacks 4.7 + 5.6 + 5.6 uA, the keeper 1 uA: 522 uA. Iref'/Iref is 1.003 to 1.010 over
the corners; source minus sink (the error current into vb, cal_en = 0) is within 0.5 % of
Iref at the corners without mismatch, sigma 0.55 % over 20 seeds at tt.

| device | size | reason |
|---|---|---|
| XMPS0..9 (Iref source) | 10 x (w 100 um, 50 fingers, l 1 um): 500 pmos units | 500 Iu, VSD held near 0.17 V |
| XMPSC0..9 | pmos 10 x (25/0.5 um) | cascodes at 2 uA/um like the stack diode: low saturation voltage, gb reaches about 0.8 V at 1.08 V |
| pcs stack: XRPC, XMDP, XMNP | as the pc stack of nowla_iref | the source cascodes' gate; large (sigma of pcs near 2 mV): 1 mV of VSD moves the source by about 0.035 % |
| XRR1, XRR2 (Rref) | rppd 4 x 1.66 um each, 125 ohm | 125 uA/um: wide for matching; the centre tap is vb |
| ncs stack: XMPN, XRNC, XMDN | as the ncb stack of nowla_iref | the sink cascodes' gate: mirror VDS near 0.23 V |
| ncsx stack: XMPNX, XMPCX, XRNCX, XMDNX | the same, with a PMOS cascode (3/0.5 um, gate pcs) on its feeder | Iref''s cascodes on their own bias: their turn-off kicks ncsx by about 0.15 V, which the feeder's cascode keeps from pb; its lower VSD sets ncsx 12 to 16 mV below ncs, which offsets the drain-side DIBL of Iref''s cascodes (Iref'/Iref 0.996 at ss_cold, 1.006 at ff_hot) |
| XMNS0..4 (Iref sink) | 5 x (w 50 um, 25 fingers, l 4 um): 125 nmos units, 1000 um2 | l 4 um for area (matching) |
| XSWD | nmos 20/0.13 um, gate at vdd | a dummy switch, always on: the same drop as Iref''s switches, so every mirror device sees one VDS |
| XMNSC0..4 | nmos 5 x (76/0.5 um) | sink cascodes, l 0.5 um: little DIBL, since ga and xa differ by about 0.3 V |
| XMNX0..4 (Iref') | the same 125 units, gates on nbx | a copy of the sink |
| XSWA, XSWB | nmos 20/0.13 um | source-side switches under the cascodes: near 0.25 V an NMOS with its gate at vdd is a strong switch (at xa, near vdd - 0.3 V, neither type would be); 20 to 35 mV at 0.5 mA; open, nx falls to vss and Iref' stops |
| XMNXA\*, XMNXB\* | nmos 5 x (76/0.5 um) a side | a copy of the sink's cascode for each side, so each side sees one switch and one cascode |
| XS1N, XS1P | 2 um, l 0.13 um | the transmission gate nb to nbx while cal_en = 1 (both halves are weak near nb at ss_cold, and nbx carries about 10 pF); no DC current, so nbx = nb exactly |
| XD1N, XD1P | 1 um (half size), source = drain = nb, opposite gates | take back the charge that the gate's channel and overlaps give nb when it opens |
| keeper: XMPK, XMNK0..3, XS2N, XS2P | one pmos unit into four series nmos 2.2/4 um (about a quarter of the unit's density, so about its VGS at 4 uA); gate 0.5 um | while cal_en = 0 it holds nbx near nb (nbk - nb: -7 mV tt, -5 mV ss_cold, -11 mV ff_hot; a single 0.5/4 um diode gave +6, +17, -7 mV), so that a new calibration starts near that level |
| select logic (kit cells) | sg13g2_inv_1, sg13g2_dlygate4sd3_1, sg13g2_nand2_1 | sa = cal_d and not chop, sb = cal_d and chop, with cal_d = cal_en one delay cell later: the drain switches open after nbx is cut from nb and close after it is joined |

**The change from calibration to run.** When cal_en falls, vb must not move: the row holds it
within 110 uV, 0.1 LSB with the 2.1 um M3 that set the limit and about 0.07 LSB with the
1.4 um M3, some 50 nA of string current into vb or 14 uV on nb at ff_hot (estimates from the
bias DC deck's two states, schematic). Turning Iref' off moves the gate charge
of its 1000 um2 of mirror devices and of its cascodes, so nothing that turns off shares a bias
line with the string: Iref''s mirror gates sit on their own line nbx, joined to nb by a
transmission gate only while cal_en = 1 and opened one kit delay cell before the drain
switches, so the turn-off charge lands on nbx; Iref''s cascodes have their own bias ncsx. A
first cut moved V(vb) by +54 mV 100 ns after the edge (tt). Now row vb_step_at_done: at most
48 uV (ff_hot, CI run 1, limit 110 uV). What is left at ff_hot is static: the gate leakage of
Iref''s mirror (about 6 nA at 85 C) is drawn from nb only while cal_en = 1, and lowers the
Iref sink through nb's 1/gm; nowla_iref's nb diode is twice its first size for that (it read
-132.5 uV with the first diode and M3 at 1.4 um, doc/design_notes.md).

ncs and pcs carry no decoupling: 10 pF on each held them against the replica's turn-off kick,
but charged through the stacks' few uA they delayed the whole IP's power-up beyond 3 us, and a
calibration then froze a code for an unsettled bias (code 63 at tt, doc/design_notes.md).

### nowla_comparator

A StrongARM latch with a NAND SR latch: clk high evaluates, clk low precharges; q = 1 when
v(inp) > v(inn) at the rising edge of clk, and the SR latch holds q while clk is low. The
inputs are the replica's drains behind about 400 ohm, at a common mode of 0.7 to 1.05 V and at
least 0.2 V below vdd. No static current: at tt and a 40 MHz clock the average supply current
is about 44 uA, counting the kit clock buffer and q's load buffer (benches/comparator/
decision.sp).

| device | size | reason |
|---|---|---|
| XMT (tail) | nmos 2/0.5 um, gate clk | narrow and long: it limits the current, so the pair runs at low current density (high gm/ID), hence a high integration gain against the latch's mismatch |
| XM1, XM2 (input pair) | nmos w 60 um, 30 fingers of 2 um, l 0.5 um: 30 um2 each | pair sigma(dVT) = sqrt(2)\*3.9 mV um/sqrt(30 um2) = 1.0 mV; W/L = 120 for moderate inversion; l 0.5 um keeps the 2 nm length mismatch small |
| XC1, XC2 | cmim 8 x 8 um, about 100 fF each | on the pair's drains: they lengthen the integration before the latch NMOS conduct, which narrows the noise bandwidth (input noise falls as 1/sqrt(integration time)); MIM matching adds little offset |
| XM3, XM4 (latch nmos) | w 16 um, 8 fingers, l 1 um: 16 um2 | sigma(dVT) 1.4 mV for the pair before the integration gain divides it; first designs with 0.8 um2 gave 4 to 10 mV of offset |
| XM5, XM6 (latch pmos) | w 4 um, l 0.2 um | they act last, in the regeneration; alone their mismatch gave under 0.5 mV sigma, so they stay small and fast |
| XMR1..4 (precharge) | pmos 2/0.13 um | outputs and pair drains to vdd while clk is low, so no memory of the last decision; they only have to reset within half a period |
| XBP, XBN | kit sg13g2_buf_1 | between the latch and the SR latch: a NAND input's capacitance depends on the state of its other input, which would load om and op unequally and favour the last decision (seen: a -1 mV input still gave q = 1 after a 1); both buffers sit in the same state during precharge |
| XSR1, XSR2 | kit sg13g2_nand2_1 | the SR latch: om low sets q, op low resets it, both high (precharge) holds |

Offset: the latch devices count divided by the gain of the integration phase, about (gm/ID
of the pair) x (the drop of xp, xn before the latch NMOS conduct). That gain falls when the
input common mode comes near vdd, since the pair leaves saturation before the latch takes over;
hence the 0.2 V below vdd. Measured by benches/comparator/offset.sp (20 seeds): sigma 1.2 to
1.9 mV at the corners, 2.1 mV at ff_hot with the inputs at vdd - 0.2 V, against the plan's
2 mV (open, signoff/pending: cmp_offset_ff_hot; in the 40 calibration seeds at ss_cold the
offset was -0.60 +- 1.09 mV). Noise (an estimate from .noise over the integration bandwidth,
since ngspice has no periodic noise analysis): 235, 328 and 221 uV at tt, ss_cold and ff_hot
against 500 uV, half an LSB at the comparator's input (row cmp_noise, schematic,
doc/design_review.rst R6; 328 uV at most in CI run 1). Decisions:
+1 mV gives 1 and -1 mV gives 0 after the opposite decision, at common modes 0.70, 0.875 and
1.05 V, at every corner and at the 16 crossings (rows cmp_decides_p1mv, cmp_decides_m1mv).

### The logic: nowla_cal

rtl/nowla_cal.sv: the chopped two-pass successive-approximation search of section 6, 31
flip-flops, all on the asynchronous reset. During reset: code 32, chop 0, cal_en 1, strobe 0,
done 0, clip 0, code_a and code_b 0. Its states are wait (two clocks), trial (code applied,
strobe low), settle (a second clock, strobe low), strobe (strobe high, the comparator
deciding), average, and done (everything held; any unused state goes there). The decision for
the bit under test is keep = cmp xor not chop: pass A keeps a bit when cmp = 0, pass B when
cmp = 1. The final code is an 8-bit sum (code_a + code_b + 3) with its top seven bits taken,
held at 63.

Checks (CI run 1, RTL): a self-checking bench around a model of the loop in Icarus with 0
failures (benches/logic), a reset test that fails on any unknown output (0 unknowns), and the
kit's stock OpenROAD flow (flow/run_flow.py, flow/config.mk, flow/nowla_cal.sdc): routed with 0
violations, worst slack 0.321 ns at the slow corner (1.08 V, 125 C) and 0.078 ns at the fast
corner (1.32 V, -40 C) with a 5 % derate and a 0.05 ns margin on each. In the analog benches
the logic runs in Icarus through ngspice's d_cosim (benches/nowla_logic.inc); its outputs
reach the analog through bridges with 80 ps edges and nowla_top's kit buffers. A planted fault
(the chop polarity forgotten in pass B) fails the logic bench (tests/faults).

### The coils and nowla_top

nowla_coil is a series L and R with R = 2 pi \* 5.5 GHz \* L / Q, so Q = 10 at 5.5 GHz; the kit
has no inductor model, and the coils stay outside the drawn core. Lg and Ls set the input match
(Re(Zin) = wT\*Ls = 50 ohm; Lg + Ls resonate the gate's capacitance), Ld resonates the drain.
The plan's 3.3 nH for Lg and Ld put the peak of S21 and the dip of S11 near 5.0 GHz, because
Cin's plates, Cgd's Miller term and the wire loads add to Cgs and to the drain node; 2.7 nH
centred them (rf bench, schematic: S11 -16.2 dB at worst over 5.3 to 5.7 GHz, NF 1.55 to
2.10 dB, S21 16.8 dB) with M2 of M1's width. With M2 doubled (headroom at 1.08 V) the drain
holds more capacitance, and 2.7 nH tuned it to about 4.5 GHz on the extracted core (S21
13.49 dB at tt); Ld is 2.1 nH (rf bench, extracted core, tt, 2026-12-25, Ld swept: S21 14.39,
14.74, 14.86, 14.49 dB and S11 -17.1, -15.6, -14.1, -12.9 dB at 2.3, 2.1, 1.9 and 1.7 nH;
2.1 nH keeps S11 under -15 dB). Lg stays 2.7 nH and Ls 0.4 nH.

nowla_top holds the IP for the benches: the coils, estimated route loads (30 fF on g, 20 fF
on s, 20 fF on d, 30 fF on rfout: plain capacitors standing for the wires from the core's pads
to the coils and ports), nowla_core, nowla_iref, nowla_gmref, nowla_comparator, and a kit
buffer (sg13g2_buf_1; sg13g2_buf_2 for the comparator's clock) on every logic input and after
the comparator's output, so the analog blocks see the kit's real edges and drive whatever
drives the port. It is included by the decks, never listed as a cell, so that the benches
simulate the drawn core's extracted netlist.

### The behavioural model

model/nowla_lna.va (Verilog-A, OpenVAF; doc/model.md) is the RF path of nowla_core as its
equations read: M1 as gm(v) = gm\*(1 + a2\*v + a3\*v^2) with Cgs, Cgd, the drain node (with cdm, M2's drain-source coupling), RD and
the follower, all continuous-time. The model bench takes every parameter from simulations of
the transistor core at the same corner and calibrated code (Y-parameters from 2.5 to 8.5 GHz,
a DC sweep for a2 and a3) and compares the model's S21 with the transistors': within 0.18 dB
at every corner, and 14.78 dB at the worst with gm moved by -8 % and +8 % (rows model_s21 and
model_gm_error, extracted core against the model, CI run 1). The model has no noise sources,
and its nonlinear terms are M1's gm(v) and the follower's (taken as M1's normalised curve):
at tt and -35 dBm a tone its IIP3 is -8.4 dBm (model, with the parameters that CI run's model
bench fitted to the extracted core on commit 08ef060) against -6.7 dBm from that run's iip3
bench (schematic) (`make model-records`, 2026-12-26; doc/model.md, Records). Its calibration
part, with offset and mismatch terms fitted from the mismatch bench's seeds, runs the two-pass
search over 1000 seeds a corner in the same records: at ss_cold +1.67 +- 1.71 % (worst
+7.89 %, 1000 of 1000 within 8 %) against the transistors' +1.43 +- 1.48 % over 200 seeds
(DC trim search, schematic).

### The drawn core's floorplan

nowla_core is drawn in KLayout Python with the kit's PCells and the kit's inverter
(`make layout` writes build/gds/nowla_core.gds; `make layout-png` draws doc/layout.png). It is
assembled in layout/nowla_core.py from three sub-cells, with the RF side to the south:

| sub-cell | file | contents | matching and rules |
|---|---|---|---|
| core_signal | layout/core_signal.py, layout/core_input.py | the input row (the 24 copies of the 8 um 4-finger device: M1a..M1t and MA1, MA2, MB1, MB2, two dummies at each end), the cascode row (M2a..M2d, MA2c, MB2c, M2e..M2h), the follower's M4 and M5 rows with M3 and M3c beside M5, the vc stack (Mik in its own n-well, Mkb, Mka), Cin, Cout, Cvb, Cvc, RD, Rbias | one row, one orientation; the replica as A B B A at positions 7, 10, 15 and 18 of 24 (MA at 7 and 18, MB at 10 and 15), so that each half's centroid is the row's; the cascode row centred on the input row, with the replica's cascodes in its middle and four M2 on each side, so that m and d are symmetric about the centre; ma and mb Metal3 lines over one span, qa and qb Metal1 tracks of one length, xa and xb leaving on Metal4 risers that are mirror images about the centre (extracted wiring: ma 26.4 / mb 26.6 fF, qa 34.5 / qb 35.7 fF, xa 42.1 / xb 43.2 fF); M1's gate bus on Metal1 under the row (gi to s coupling 11.8 fF); a ptap strip 3 um below and one 4.5 um above the row for LU.b |
| core_replica | layout/core_replica.py | chop switches, inverters, the cut driver, RLa/RLb interdigitated as D A B B A D, CLa/CLb side by side, Rs (four rppd stacked, each head under a Metal2 plate, Metal3 straps for sr and vss) under the replica's sources | RL mismatch enters as comparator offset |
| nowla_dac | layout/nowla_dac.py | 79 units and 90 dummies in a 13 x 13 common-centroid array with a full dummy ring (11 x 11 inner sites: 79 units and 42 dummies), the cascode and switch column, the pcs stack | each binary group's centroid at the array's centre; the base's 48 sites hold its 16 units, its 16 outermost point-symmetric pairs are dummies; the row's drain tracks ordered base, b0, b5, b1, b4, b2, b3; one n-well with an ntap ring and two inner ntap columns |

The sub-cells meet across one routing channel (Metal4 up and down, Metal5 across) that
carries the replica's nets, vb, vc and pb. vdd and vss are Metal5 rings, open on the RF side.
Every port is labelled on metal at the edge: g, d, gi, s and (under the replica) xbs, xb, xa,
xas on the south edge, the RF side (the sense lines xas, xbs on tracks of their own beside the
force lines, mirrored about them, from the sense taps at the load heads); rfout on the west;
b0..b5, chop, cal_en, ga, gb on the east; pb and vb on the north. Size 325 x 181 um,
58,825 um2 (goal 250,000 um2; the channel is 3 um wider for the two sense tracks).

The cascode row holds eight M2 (M2a..d west, M2e..h east) with the replica's cascodes MA2c and
MB2c (32 um each) between them, all centred on the input row's centre. Node m (M1's drains to
M2's sources) is one Metal2 plate over both rows, and node d one Metal3 plate over the eight
M2 drains up to the follower's gate track, so both are symmetric about the centre; the
follower stays over M2a..d. Cvc's column stands just west of the row, and the mirror's vc
reaches the cascode gate track through the gap between MA2c and MB2c. The replica pair in the
input row is A B B A (MA at 7 and 18, MB at 10 and 15): ma and mb are two Metal3 lines over
the same span, each joined by Metal4 drops to its two devices and its cascode; qa and qb are
Metal1 tracks of one length; xa and xb leave the cascodes on Metal4 risers that are mirror
images about the centre and run east north of the d plate, so that d couples to them by
4.3 fF. M3 (1.4 um, 2 fingers) and M3c (2.8 um, 4 fingers) sit beside M5. In the DAC the base group
keeps its 48 sites and its 16 units use the inner ones; its 16 outermost point-symmetric pairs
are dummies (gate, source and drain at vdd), so that no binary group moved; XC_base is 8 um.
Each row's drain tracks run base, b0, b5, b1, b4, b2, b3, so that two bits side by side
always include one of 8 units or more: with the tracks in the order base, b0, b1, ..., the
165 fF between b0 and b1 let b0's switching kick b1, which at 2 uA recovers too slowly, and
split the extracted calibration's chopped passes 17/19 at tt (18/19 in the new order;
doc/design_notes.md). The wider M2 adds capacitance on d (108 fF of wiring there, 57 fF of it
M2's finger coupling to m): Ld is 2.1 nH, so that the drain resonates near 5.5 GHz again.

`signoff run signoff/nowla_core.toml` (CI run 1, SIGNOFF PASS): DRC in the kit's deck with no
violation, LVS 199 devices and 23 ports matched against cells/nowla_core.spice (the sense
taps RSa and RSb and the ports xas, xbs included), extraction (Magic, capacitance: 2698 fF of
wiring), area 58,825 um2,
and the project's own measure of two kit rules (benches/layout_rules.py): the largest distance
from N+ outside a well to a substrate tie 13.9 um (LU.b, limit 20 um) and 0 wide-line space
violations; the layout fault (Cout drawn 4.5 um wide) was caught by LVS. The kit's
recommended total MIM area per chip (MIM.gR, 174,800 um2, in the kit's
sg13g2_tech_default.json of its KLayout DRC decks; MIM.g, one device, is 5,625 um2) is met:
the core's cmim (Cin, Cout, Cvb, Cvc, CLa, CLb and the DAC's CPC, 8,089 um2 from the
netlists' sizes) is 4.6 % of it. signoff's DRC does not run that recommendation, which
counts the whole chip: the chip's own check adds the user's MIM.

## 8. Open items

From signoff/pending (each row there carries its figures and attempts):

- crossings: every nominal code within 10 to 53 (17 to 39), the gm error within -1.87 to
  +0.92 % (extracted core), and every row of the five benches met at every crossing, except
  bias_power, a row set at tt only (0.85 mW there), which reaches 1.19 mW at ff, 85 C, 1.32 V
  (bcs) and 1.13 mW at ss, 85 C, 1.32 V (bcs) against 1 mW (schematic, `make crossings`).
- nowla_ends:spec:gm_within_4pct: 37 of 40 seeds within 4 % at ff, -40 C, 1.32 V with wcs
  passives against at least 39 (mean +1.04 %, worst +5.61 %); 40 of 40 at the other three
  ends (schematic, `make range-ends`); CI's 20 seeds ask all 20, and seed 8 there ends at
  +5.61 %. Three attempts are recorded (doc/design_notes.md).
- dc_search_vs_loop: the DC search that judges the mismatch rows and the transient loop, run
  on the same seeds (schematic, 2 at ss_cold and 8 at ff, -40 C, 1.32 V, wcs), end within one
  final code and give the same verdicts, but 9 of 20 passes end on another code, 8 of them
  lower in the loop (doc/mismatch.md); the cause is not yet found.
- dc_offset_bisection: the DC mismatch bench's offset bisection ended at 51 to 54 uV against
  its 50 uV limit in 3 of 80 seeds at tt and ff_hot (`make model-records`), which fail as
  runs; every seed at the rows' corners resolved.
- ci_time: the clean-clone CI runs of commits 2c7da89 and f0b1727 took 1860 and 2723 s
  against the 30 minutes aimed at (the second on a machine that ran slower that hour; 1431 to
  1762 s in the runs before them).
- cmp_offset_ff_hot: comparator sigma(offset) 2.1 mV at ff_hot against the plan's 2 mV (a
  design target, not a row).
- dv_mismatch_ss_cold: dV below the plan's 100 mV in 7 of 20 seeds at ss_cold (least 93 mV; a
  design target, not a row).

