# Nowla: a self-calibrating 5.5 GHz LNA on IHP SG13G2

Nowla is transistor-level IP for the receive path of a radio SoC: a 5.5 GHz low-noise
amplifier on IHP SG13G2 (sg13_lv MOS, 1.2 V) with a power-up calibration that sets its signal
transistor's transconductance against an rppd resistor, so that gain, noise figure and input
match hold over process, supply (1.08 to 1.32 V) and temperature (-40 to 85 C).

The signal path is a cascode common-source stage with inductive source degeneration and a
source-follower buffer into 50 ohm. A replica of the core pair, scaled 1/10, is biased at
vb -/+ dV/2 across the reference resistor Rref; a StrongARM comparator tells whether its gm
is above 1/Rref, and a chopped successive-approximation search (SystemVerilog) trims a 6-bit
current DAC that sets the bias shared by the replica and the core. The coils (Lg, Ls, Ld)
are lumped models with Q = 10, outside the drawn core. The cascode gates (M2's, the
replica's and the mirror's M3c) sit at vc, two stacked VGS from a small branch of the bias
mirror, so that M1, the replica and M3 share one drain voltage at any supply above about
1.15 V, and the trim need no longer moves with the supply (doc/design_notes.md). M2 is twice
M1's width, so that at 1.08 V, where vc meets the supply, M1 keeps 135 mV above its
saturation voltage at the trim's hardest legal point (ss, 85 C, bcs passives) and its gm still
follows the code there (doc/sizing.md, "Headroom of M1").

```
                       coils: lumped L + series R, Q = 10 at 5.5 GHz, outside the core
  rfin --Lg--> g -Cin-+--> M1 --> M2 --> d --Ld-- vdd          d --> M4 --> Cout --> rfout (50 ohm)
                      |    |   (gate vc)  '--RD-- vdd                |
                    Rbias  s --Ls-- vss                              M5 (gate vb)
                      |
  nowla_iref (constant-gm, rppd) -pb,nb-> nowla_dac -Idac-> vb (M3 + M3c, Cvb; vc) ---------+
                      ^ code[5:0]                                                           | vb = centre tap
  nowla_cal (SV) -----' chop, cal_en, strobe, clip <- cmp - nowla_comparator <- xas, xbs <- MA/MB replica
                                                                                            ^ ga, gb = vb -/+ dV/2
                                        nowla_gmref: Iref (always on) through Rref, centre at vb;
                                        Iref' sunk on the force line xa (xb when chopped) while
                                        cal_en = 1; the comparator senses the load heads on xas, xbs
```

## Results

Every figure below comes from one clean-clone CI run (`bash .ci/run` in a fresh clone in a
folder with capitals, with an empty HOME, 2026-12-25, commit 7ea252d "Range ends and crossings
rerun on the new Rs, span and nb diode"; 1521 s on 8 cores): its `signoff run
signoff/nowla.toml` ended SIGNOFF PASS (spec 25 of 25 rows, faults 3 of 3), and so did
`signoff run signoff/nowla_core.toml`; `signoff run signoff/nowla_ends.toml` ended SIGNOFF
OPEN, its one failure on the pending list (within 4 % at ff, -40 C, 1.32 V with wcs
passives: 19 of 20 seeds). The datasheet (doc/datasheet.md, section 5)
lists every row at each corner with its limit, value, margin and source, written by
tools/datasheet_plots.py from that run's folder. Source:
**extracted** is the drawn core (nowla_core: layout/, Magic extraction, capacitance only)
with nowla_iref, nowla_gmref, nowla_comparator and nowla_top (coils, kit buffers, route
loads) as schematics; **schematic** is every cell from cells/; **model** is the Verilog-A
model (OpenVAF) fitted to the extracted core at the same corner. (signoff labels a row
"schematic" while any cell that its bench lists has no layout; nowla_iref, nowla_gmref and
nowla_comparator have none, so that label is right, also for the extracted-core rows, until
they are drawn.) Worst of the three corners
(tt; ss_cold: ss, 1.08 V, -40 C; ff_hot: ff, 1.32 V, 85 C) unless a corner is named.

| row | limit | result | source | where / range |
|---|---|---|---|---|
| S21 at 5.5 GHz, after calibration | >= 10 dB | 14.85 dB | extracted | tt (14.85 .. 15.10) |
| NF at 5.5 GHz (.noise, T0 = 290 K) | <= 5 dB | 2.33 dB | extracted | ff_hot (1.75 .. 2.33) |
| largest S11, 5.3 to 5.7 GHz | <= -7 dB | -15.24 dB | extracted | ss_cold |
| least Rollett K, 1 to 15 GHz | > 1 | 11.27 | extracted | ss_cold |
| clocks from reset release to the final code | <= 64 | 39 | extracted | ff_hot (38 .. 39) |
| replica gm error (row replica_gm: the core's \|gm*Rref/N - 1\|, code held) | <= 5 % | 0.75 % | extracted | tt (0.19 .. 0.75) |
| gm within 8 % after calibration, 40 mismatch seeds (DC trim search) | >= 38 of 40 | 40 of 40 | schematic | ss_cold (+1.07 +- 1.52 %, -2.01 to +4.44 %) |
| supply power after calibration | <= 25 mW | 12.38 mW | extracted | tt |
| whole circuit: power-up, calibration by the logic, 5.5 GHz tone (function_tt) | >= 10 dB | 14.68 dB | extracted | tt |
| the same at every corner (function) | >= 10 dB | 14.68 dB | extracted | tt (14.68 .. 14.92) |
| reference start-up, 2 us after a 1 us ramp | 95 .. 105 % | 100.0 % | schematic | all corners |
| model S21 against the transistors | <= 0.5 dB | 0.18 dB | model vs extracted | ff_hot (0.08 .. 0.18) |
| model S21 with gm -8 % / +8 %, the lower | >= 10 dB | 14.78 dB | model | tt (14.78 .. 15.04) |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | RTL | Icarus |
| flow: routing violations / slack slow / slack fast (5 % derate) | 0 / >= 0 / >= 0 | 0 / 0.321 ns / 0.078 ns | RTL | OpenROAD, ihp-sg13g2 |
| stretch: two-tone IIP3 | >= -12 dBm | -6.69 dBm | schematic | tt |

S21 is about 1 dB under that of three releases back (15.92 dB at worst): M2 is twice M1's
width for headroom at 1.08 V, and its drain capacitance costs that much with Ld re-tuned to
2.1 nH (doc/design_notes.md). Against the previous CI run (commit 091e279) the replica's
source resistor Rs is four rppd (7.8 ohm) for an rsil that moved with the passives' corner and
temperature, M3 is 1.4 um with a DAC base of 16 units (one code 1.5 of the former steps, for a
wider trim span), and nowla_iref's nb diode is doubled: the replica gm error fell from 0.97 %
to 0.75 % at worst, and the systematic gm error at the crossings from -2.83 .. +1.03 % to
-1.87 .. +0.92 % (doc/sizing.md, "The replica's source resistor and the trim's span"). The
project's own rows (the same run): the comparator decides +-1 mV correctly at every corner;
its input noise is 328 uV at most (ss_cold; limit 500 uV, an estimate from .noise); V(vb)
moves by at most 48 uV when cal_en falls (ff_hot; limit 110 uV, 0.1 LSB); the bias and
calibration blocks draw 0.846 mW after calibration at tt (limit 1 mW); the held code's static
state equals the end of the calibration run within 2 uV; Iref' copies Iref within 0.46 %
(ss_cold; limit 1 %). The range ends (signoff/nowla_ends.toml, 20 seeds at each of four
corners, DC trim search, schematic, the same CI run): every seed within 8 %, no final code at
0 or 63; within 4 %: 20, 20, 20 and 19 of 20 at ss_hot_wcs, ss_hot_bcs, ff_cold_bcs and
ff_cold_wcs, where the row asks all 20 (on signoff/pending); clipped passes: 1 of 40 at
ss_hot_bcs (at most 1), none at the others. The drawn core alone (signoff/nowla_core.toml,
same run): 0 DRC errors, LVS match (199 devices, 23 ports), extraction (2698 fF of wiring),
58,825 um2 (goal 250,000), LU.b distance 13.9 um (limit 20), 0 wide-line space violations.
The faults (tests/faults/: one of Iref''s mirror devices left out, caught by irefp_copy; the
drain coil mistyped, caught by the model's row model_gm_error; the logic's chop polarity,
caught by the logic bench; a layout slip, caught by LVS) were all caught in that run.

![S-parameters after calibration, extracted core (doc/datasheet/plots.md names the run)](doc/datasheet/sparams.png)

Views for the user: doc/datasheet.md (the reference manual: ports, port contract, results,
the calibration, each block), views/nowla_CORNER.s2p (Touchstone, the IP with its coils
after calibration, from the same run's rf bench: extracted core), model/nowla_lna.va (the Verilog-A model of
the RF path; doc/model.md: its equations, fit and records).

Runs outside CI, each recorded with its command: `make crossings` (cal, rf, startup, cmp_dec,
bias_dc at {ss, ff} x {-40, 85 C} x {1.08, 1.32 V} with each corner's passives and against
them, and the cal bench at tt, sf and fs, 2026-12-25; the cal bench on the extracted core and
bias_dc rerun on commit 6a7e81c (Rs of rppd, the widened span, nb's doubled diode): nominal
codes 17 to 39 everywhere, none clipped; gm error -1.87 to +0.92 %; doc/crossings.md);
`make range-ends` (the DC mismatch bench, schematic, 40 seeds at each of the four range ends
of signoff/nowla_ends.toml, 2026-12-26, commit 08ef060: 40 of 40 within 8 % at each, 0, 1, 0
and 0 clipped passes of 80, no final code at 0 or 63; within 4 %: 40, 40, 40 and 37 of 40
(ss, 85 C, 1.08 V with wcs and bcs passives; ff, -40 C, 1.32 V with bcs and wcs);
doc/range_ends.md); `make force-line` (the cal bench at tt with 5 ohm added to each force
line: gm moves by +0.00 % with the sense lines, +1.56 % (one code; +1.30 % by the comparator
input's zero crossings) with the comparator on the force lines; schematic, commit 08ef060;
doc/force_line.md); `make mismatch-200` (DC
mismatch bench, schematic, 2026-12-26, commit 08ef060: 200 of 200 within 8 %, +1.43 +- 1.48 %,
worst +5.26 %, no clipped pass; doc/mismatch_200.md), `make
model-records` (the model with parameters fitted to the extracted core, against the
transistor runs it names; doc/model.md: its run folders made on commit 08ef060 with the CI
run of that commit, the records written on commit b68c4cb, whose netlists and model are the
same; 3 of its 80 mismatch seeds at tt and ff_hot failed, signoff/pending
dc_offset_bisection), and `make cal-offset` (doc/cal_offset.md); doc/sizing.md (`make sizing`). The open items, with their best
figures, are on signoff/pending.

## Layout

The core (nowla_core: cascode, follower, bias mirror, replica and DAC) is drawn in KLayout
Python with the kit's PCells and the kit's inverter (`make layout` writes
build/gds/nowla_core.gds, never committed; `make layout-png` draws doc/layout.png with
tools/layout_png.py). It is assembled in layout/nowla_core.py from three sub-cells:
layout/core_signal.py (the input row with the replica's four devices at positions 7, 10, 15
and 18 of 24 as A B B A between dummies, the cascode row (eight M2 with MA2c and MB2c in the
middle), the follower, the bias mirror with its vc
branch, Cin, Cout, Cvb, Cvc, RD, Rbias), layout/core_replica.py (chop switches, inverters,
cut driver, RLa/RLb interdigitated as D A B B A D, CLa/CLb, Rs) and layout/nowla_dac.py
(79 units and 90 dummies in a 13 x 13 common-centroid array with its dummy ring, the
cascode/switch column, the pcs stack). The sub-cells meet across one routing channel (Metal4
up, Metal5 across); vdd and vss are Metal5 rings, open on the RF side; every port is
labelled on metal at the edge. 325 x 181 um, 58,825 um2 (area goal 250,000 um2).

signoff/nowla_core.toml (kind analog) signs the drawn core off alone: zero DRC errors in the
kit's deck, an LVS match against cells/nowla_core.spice, extraction (Magic, capacitance),
the core's area, and the project's own measure of two of the kit's rules on the GDS
(benches/layout_rules.py: the largest distance from N+ outside a well to a substrate tie,
13.9 um against 20 um, and 0 wide-line space violations). In signoff/nowla.toml nowla_core has
its layout key: every bench that lists it simulates the extracted netlist (the estimated
wire loads inside the drawn cells are gone; those of nowla_top, for the routes to the coils
and ports, stay). The mismatch row stays on the schematic, as the specification asks.

![The drawn core, nowla_core (make layout, drawn by tools/layout_png.py)](doc/layout.png)

## Port contract

- Supply 1.08 to 1.32 V; temperature -40 to 85 C.
- rst_n (of nowla_cal) stays low until at least 2 us after vdd has reached 1.08 V: the
  reference takes up to that long to start (startup row); a search run earlier freezes a
  code for a reference that has not settled. The benches release it at exactly that minimum.
  A new calibration while powered needs rst_n low for at least 1 us (Iref' and the bias
  settle within 0.9 us after cal_en rises).
- clk: 40 MHz from the SoC, full swing. done = 1 about 39 clocks after rst_n rises; clip = 1
  says a pass ended at code 0 or 63 (the trim range was not enough).
- rfin, rfout: 50 ohm, AC coupled inside. Lg, Ls, Ld are the user's coils (2.7, 0.4 and
  2.1 nH with Q = 10 in every bench).

## Running it

The sign-off tool `signoff` is needed (on PATH), with ngspice, Icarus Verilog and the IHP
SG13G2 kit under $PDK_ROOT. Only the last line `SIGNOFF PASS` of `signoff run` is a
sign-off; `SIGNOFF OPEN` means that every failure stands on the pending list
(signoff/pending), which is printed by CI.

Two commands do all the set-up on a fresh machine:

    make whole      # the main job: builds the logic and the Python env, then the whole circuit
                    # at typical (power-up, calibration by the logic, a 5.5 GHz tone): prints
                    # the code and the gain
    make check      # the tests: `signoff run` on each configuration (signoff/nowla.toml, then
                    # signoff/nowla_core.toml; signoff/nowla_ends.toml, which simulates no drawn
                    # cell, beside them), with the unit tests (pytest) beside them too; the logs
                    # of those that ran beside follow, the unit tests' last

`.ci/run` installs what these use and runs `make check`. The latest clean-clone CI run
(empty HOME, `git clone` of the repository into a new folder with capitals and `bash .ci/run`
there, 2026-12-25, commit 7ea252d "Range ends and crossings rerun on the new Rs, span and nb
diode", with the core drawn and extracted) ended SIGNOFF PASS on signoff/nowla.toml (spec 25
of 25 in 997 s, faults 3 of 3 in 422 s) and signoff/nowla_core.toml, SIGNOFF OPEN on
signoff/nowla_ends.toml (spec 3 of 4 in 1496 s, the other on the pending list), and 373 unit
tests passed: exit 0 in 1521 s on 8 cores, within the 30 minutes aimed at. The range-end
configuration runs beside nowla.toml at nice 19 and takes the cores that nowla.toml's tails
leave idle; the unit tests run beside it at the normal priority. The same clean-clone run was
repeated on commit 3aed371 (records, documents and one make target's script changed since;
2026-12-25): the same verdicts and figures, 373 unit tests, exit 0 in 1431 s. It was run
again on commit 08ef060 (2026-12-26, a fresh clone, empty HOME: the same verdicts, 373 unit
tests, exit 0 in 1762 s) and on commit 2c7da89 (2026-12-26, `git clone` into a new folder, empty
HOME: the same verdicts, SIGNOFF OPEN on nowla_ends.toml with 19 of 20 within 4 % at ff,
-40 C, 1.32 V, wcs; 375 unit tests; exit 0 in 1860 s, over the 30 minutes aimed at:
signoff/pending, ci_time). The CI run on record of commit b09fe1f then failed (exit 2 after
2209 s): the first eight range-end samples, started at nice 19, were ended by the bench's
20-minute wall-time limit while they waited for cores; the bench now limits ngspice's CPU time
instead (doc/design_notes.md). The clean-clone run of that change (commit f0b1727,
2026-12-26, `git clone` into a new folder with capitals, empty HOME, `bash .ci/run`) ended SIGNOFF
PASS on signoff/nowla.toml (spec 25 of 25 in 1772 s, faults 3 of 3 in 685 s) and
signoff/nowla_core.toml, SIGNOFF OPEN on signoff/nowla_ends.toml (spec 3 of 4 in 2686 s; its
first eight samples waited 1646 to 1654 s), 378 unit tests passed: exit 0 in 2723 s. The
machine ran slower that hour: the cal bench at tt (extracted core) took 674 s of wall time
against 485 s in the CI run of 2c7da89, and one DC mismatch sample at ss_hot_wcs (schematic)
66 CPU-s alone (`signoff sim signoff/nowla_ends.toml mismatch --corner ss_hot_wcs --samples 2
-j 1`, 133 CPU-s for two, commit f0b1727) against the 43 recorded on 2026-12-25. Neither of the folders of 08ef060 and 2c7da89 had capitals; from a folder with
capitals (commit 08ef060), `signoff run signoff/nowla_core.toml` called outside make ended
SIGNOFF PASS and `signoff sim signoff/nowla.toml cal --corner tt --out DIR` (DIR with
capitals) gave code 19 and replica_gm 0.75 %, as in CI. The same was run on commit f0b1727
(2026-12-26) in the clone of its CI run, whose folder has capitals, with PATH holding no
venv: `signoff run signoff/nowla_core.toml` outside make ended SIGNOFF PASS, the cal bench
with --out gave code 19 and replica_gm 0.75 % (extracted core), and `signoff sim
signoff/nowla_ends.toml mismatch --corner ss_hot_wcs --samples 2 -j 2 --out DIR` (schematic)
gave codes 23 and 27 and gm errors +2.14 and +0.42 %, as in the project's own folder. The CI run
before these (commit 091e279) took 1700 s. On a 2-core machine this would take about 100 minutes (an estimate from the
run's 197 minutes of CPU time, not run).

Other targets (not CI rows; their results are recorded in doc/ with their commands):
`make layout` (the drawn core's GDS, also built by `make`), `make layout-png`
(doc/layout.png), `make sizing` (doc/sizing.md), `make crossings` (each block's shortest
bench at the crossings of the ranges, doc/crossings.md), `make cal-offset`,
`make range-ends` (the DC mismatch bench with 40 seeds at each corner of
signoff/nowla_ends.toml, doc/range_ends.md), `make mismatch-200` (200 seeds at ss_cold,
doc/mismatch_200.md), `make mismatch-tran` (the transient mismatch bench: power-up and the
logic in Icarus, 40 seeds, doc/mismatch.md), `make flow`, `make model-records` (the model's
linearity over input power and its calibration part over 1000 seeds a corner,
doc/model.md), `make code-sweep` (gm and S21 against the DAC code at each corner),
`make datasheet-plots` (the datasheet's plots and results table from the last
`signoff run signoff/nowla.toml` and the code sweeps) and `make s2p` (the Touchstone views
in views/ from the same run).

## Layout of the repository

- cells/: one block a file, hand-written SPICE (nowla_dac.spice is typed out by
  tools/gen_dac.py and says so). nowla_top.spice is the whole IP for the benches.
- rtl/nowla_cal.sv: the calibration search; rtl/nowla_cal_cosim.sv: its d_cosim wrapper.
- benches/: ngspice decks and the command benches (benches/nowla_bench.py) that calibrate on
  transistors and then measure with the code held; benches/logic (Icarus), flow/ (OpenROAD).
- meas/nowla_meas: the measurement code (numpy, scikit-rf), tested in tests/.
- layout/: the drawn core, KLayout Python (nowla_core.py and one file a sub-block).
- signoff/: the configurations (nowla.toml; nowla_core.toml for the drawn core), the locked
  limits (nowla.limits.toml) and the pending list. The commands in nowla.toml run the
  project's interpreter (build/venv), so `signoff run` works after `make` from any shell.
- signoff/nowla_ends.toml: the project's rows for the calibration under mismatch (DC trim
  search, schematic) at the four ends of the ranges, with their own corners.
- doc/: the datasheet (doc/datasheet.md, its plots in doc/datasheet/), design review, design
  notes, sizing, the model and the recorded runs.
- views/: the Touchstone files (nowla_tt.s2p, nowla_ss_cold.s2p, nowla_ff_hot.s2p) of the
  IP with its coils after calibration, written by tools/write_s2p.py from a CI run (generated).
