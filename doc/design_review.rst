Design review of Nowla
======================

The plan (the architecture: blocks, ports, budgets) had two reviews before design work:
one of nine findings (R1-R9) and a second of four cases (C1-C4); the first cut as landed,
with the layout plan, had a third (L1-L7); the drawn core as landed had the review titled
"Third review" (E1-E9: the table of that name below). Each row gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it.
Figures are from schematic simulations unless a row says otherwise; the runs are named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss_cold with mismatch: a calibration signal of 30 mV against 4 mV of comparator
       offset; chopped passes clip and the averaged codes leave a one-sided residue
       (9-10 of 40 seeds outside +-8 %).
     - serious
     - dV = Iref*Rref >= 100 mV at every corner from the constant-gm reference (104.9 mV at
       ss_cold, 127.0 at tt, 148.1 at ff_hot: ``signoff sim signoff/nowla.toml bias_dc
       --corner C``, schematic, 2026-12-25, commit 045a2d0); N = 10; RL*Iref' = 200 mV at
       tt; comparator input pair sized for sigma(offset) <= 2 mV; the logic reports a
       clipped pass (clip).
     - the mismatch bench (gm_mismatch row) prints code_a, code_b, clip per seed: 40 of 40
       within 8 % at ss_cold (doc/mismatch.md); ``make cal-offset`` (one comparator input
       shifted by +-5 mV, ss_cold and tt/1.08 V, 2026-12-25, commit 7ea252d: the passes
       split by 4 codes, the final code 21 at ss_cold as unshifted, gm error +0.28 and
       +0.44 %; doc/cal_offset.md). ``make mismatch-200`` (DC bench, schematic, 2026-12-24): 200 of 200
       within 8 % (-1.07 +- 1.51 %, worst -4.97 %), 2 clipped passes, after an initial
       guess for the comparator latch's output let one seed's operating point converge
       (doc/mismatch_200.md, doc/design_notes.md). Rerun on commit 08ef060 (2026-12-26,
       Rs of rppd, M3 1.4 um, the DAC base of 16 units): 200 of 200 within 8 % (+1.43 +-
       1.48 %, worst +5.26 %), no clipped pass.
   * - R2
     - the DAC unit followed the supply while the core's need did not: ss, 85 C, 1.08 V
       needed 145 of 127 units.
     - serious
     - DAC units and Iref from the constant-gm reference (nowla_iref), whose current follows
       N/Rref; start-up branch and the startup row.
     - the cal bench prints the code at every corner (25 at tt and ss_cold, 36 at ff_hot,
       extracted core: ``signoff sim signoff/nowla.toml cal --corner C``, 2026-12-25;
       24, 36 and 18 when this row was first written); ``make crossings`` (cal bench,
       schematic, 2026-12-24, doc/crossings.md): codes 20 to 47 at 15 of the 16 crossings,
       and 63 with both passes clipped at ss, 85 C, 1.08 V with bcs passives (open:
       signoff/pending, crossings); the startup row.
   * - R3
     - the replica figure measured a transistor that does not exist (gm at vb -/+ dV/2).
     - moderate
     - the figure is the core transistor's own gm at its calibrated bias, measured by a
       small-signal probe (gm = i_s/v_gs at 100 MHz), divided by N, against 1/Rref (a copy
       of Rref in the same run): the replica is the core scaled 1/N, so this is the
       replica's gm at vb with the replica-to-core systematics included.
     - the cal bench (replica_gm row); unit tests of the probe's DFT.
   * - R4
     - gmref could not switch Iref' off at the change from calibration to run.
     - moderate
     - cal_en on gmref; Iref' cut on its drain side; the Rref string stays on. The first
       cut moved vb by +54 mV at 100 ns (the cut's charge on the shared nb and ncs lines);
       Iref' now has its own gate line (nbx) and cascode bias (ncsx), disconnected before
       its drains are cut (doc/design_notes.md).
     - row vb_step_at_done (benches/bias/edge.sp, whole IP: -21 uV at tt, -0.5 uV at
       ss_cold, -110 uV at ff_hot against +-110 uV); row cal_settled; the whole bench prints
       vb_step_mv and the supply current before and after done.
   * - R5
     - Iref' against Iref carried a drain-voltage error that chop does not remove.
     - moderate
     - cascoded source, sink and Iref'; the switch copied into the always-on sink.
     - benches/bias/dc.sp prints Iref'/Iref at each corner (1.003 to 1.010).
   * - R6
     - comparator noise was not budgeted.
     - moderate
     - one LSB is >= 1 mV at the comparator's input; its noise is an estimate from .noise.
     - row cmp_noise (benches/comparator/noise.sp, an estimate, so labelled): 235, 328
       and 221 uV at tt, ss_cold, ff_hot against 500 uV.
   * - R7
     - replica-to-core length mismatch was missing from the budget.
     - moderate
     - M1 is 20 repeated instances of the same 8 um device that MA and MB use twice each;
       no m= anywhere.
     - the mismatch bench (gm_mismatch row).
   * - R8
     - the CI time did not add up.
     - moderate
     - an honest CPU table; runs spread by signoff over all cores; faults aimed at short
       three-corner rows.
     - the first clean-clone CI time, recorded in the README: 1843 s on 8 cores, 160 min of
       CPU (the 40 mismatch seeds of 2.5 min each dominate, against the plan's 15 s). With
       the core drawn and extracted: 2349 s; after the iip3 row moved to the schematic, the
       model and iip3 benches took their code from the DC trim search and the Iref' fault
       was aimed at the bias_dc bench: 1525 s, and 1506 s on the latest commit (clean clones,
       2026-12-25; doc/design_notes.md).
   * - R9
     - a 12 x 12 DAC array cannot hold 127 units and a ring of dummies.
     - moderate
     - with the DAC at 48 + 63 = 111 units, a 13 x 13 common-centroid array: 11 x 11 inner
       sites (111 units and 10 dummies) inside a full ring of dummies, 58 dummies in all
       (layout/nowla_dac.py, which counts used and dummy units as it draws them).
     - built: ``signoff run signoff/nowla_core.toml`` (DRC clean in the kit's deck, LVS
       match against cells/nowla_core.spice, 2026-12-24, and each clean-clone CI run since);
       the layout fault (Cout drawn 4.5 um wide) is caught by LVS.
   * - C1
     - one source resistor per replica device degenerates the pair's difference current:
       the true gm ends about 5.5 % high while the slope reads right.
     - serious
     - MA and MB share one source resistor of N*R(Ls)/2 (6.9 ohm of rsil): the same DC drop,
       no differential degeneration; the cal and mismatch benches judge the core
       transistor's own gm, not the slope.
     - cal bench (replica_gm), mismatch bench (gm_mismatch); a DC bench of the replica beside
       the cascode gave 10x the slope within 0.8 % of the core's gm at tt
       (doc/design_notes.md).
   * - C2
     - a reset released as soon as vdd is good lets the search freeze a code before the
       reference has settled; no minimum reset time was stated.
     - serious
     - the port contract (cells/nowla_top.spice, README, datasheet): rst_n stays low until
       2 us after vdd reaches 1.08 V; the whole, power, rf and cal benches release it at
       exactly that minimum, at every corner.
     - whole, rf, cal and power benches; the startup row (the reference within 5 % 2 us
       after the ramp).
   * - C3
     - Iref' steered to vdd after calibration kept drawing 0.5 mA: bias power about 1.36 mW
       against the 1 mW budget.
     - moderate
     - Iref''s drain path is opened when cal_en = 0.
     - benches/bias/dc.sp prints each block's supply current with cal_en 0 and 1; the power
       bench prints supply_mw after done and cal_mw during the search.
   * - C4
     - the behavioural model as planned has no a2, a3 and no calibration part, so it can't
       run the linearity and calibration records assigned to it.
     - moderate
     - the model (not built yet) fits a2 and a3 to a DC sweep of the core's current around
       its calibrated bias, and carries a calibration part (code to current to gm, with
       offset and mismatch) whose parameters come from same-corner block simulations.
     - not built yet: the model rows are on signoff/pending with this rule.
   * - L1
     - the trim range runs out at the ends of the ranges under mismatch: at ss, 85 C,
       1.08 V (wcs) 9 of 40 seeds clip a pass (error +1.65 +- 1.82 %, worst +5.5 %); at
       ff, -40 C, 1.32 V (bcs) the worst seed is -7.98 % and one final code sits at 0;
       without mismatch the need moves 17 to 24 codes with the supply.
     - serious
     - cause found by a held-code DC run (M1 and the replica at VDS = vdd - VGS2, M3 at
       VDS = VGS: about 18 codes at tt, doc/design_notes.md). Fixed there: the cascode
       gates (M2, the replica's cut driver, and a new cascode M3c on M3) sit at vc, two
       stacked VGS from a small branch in nowla_mirror, so M1, the replica and M3 share one
       VDS that no longer follows the supply above about 1.15 V; M3 widened to 2.76 um to
       centre the need. The DAC stays 6 bits.
     - ``make crossings`` (cal bench, schematic, 2026-12-24): codes 20 to 47 at
       {ss, ff} x {-40, 85 C} x {1.08, 1.32 V} (16 to 49 before); at the range ends 44
       (ss, 85 C, 1.08 V) and 21 (ff, -40 C, 1.32 V), 23 codes apart (33 before). The
       40-seed range-end runs are open (signoff/pending: trim_range_ends).
   * - L2
     - both circuit faults patch schematics inside nowla_core; once the core has its
       layout key they stop reaching what is simulated (LVS does not compare resistor
       bodies; the Cout fault would fail LVS, a crash and no catch).
     - serious
     - the faults now aim at what is simulated with the core drawn: one of Iref''s five
       mirror devices left out of nowla_gmref (schematic; replica_gm), the drain coil Ld
       typed 0.27n in nowla_top (schematic; moves the model's S21 with gm +-8 %, row
       model_gm_error), and a slip in the layout script (Cout drawn 4.5 um wide), caught by
       LVS; the logic fault stays.
     - each shown failing on a patched copy before it was listed (2026-12-24: replica_gm
       22.5 % at tt; model_gm_error -8.2 dB at tt; LVS: fs unmatched, the MIM's top plate
       apart); signoff's faults check in CI.
   * - L3
     - command benches probed v(xtop.xcore.xcas.gi), which the flat extracted netlist
       renames (x1/n becomes x1_n).
     - moderate
     - gi (M1's gate bus behind Cin) is a port of nowla_core and nowla_cascode; the benches
       probe v(xtop.gi), a name that holds in both netlists.
     - the cal and mismatch benches; tests/test_nowla_bench.py reads the probe by that name;
       the rf, cal, whole, power and model benches run on the extracted core (Magic,
       capacitance) in CI.
   * - L4
     - CI time: the 40 transient mismatch seeds take about 100 of 129 CPU-minutes.
     - moderate
     - the mismatch row is a DC trim search, one ngspice run a sample
       (benches/mismatch/dc_trim.sp, benches/mismatch_dc.py): the sample's comparator
       offset by bisection with its own strobe, then the search of rtl/nowla_cal.sv over
       held codes by operating points, replayed in Python against the RTL's rule; the bench
       lists no nowla_core and includes the schematic, so the row stays there. The
       transient run is ``make mismatch-tran``.
     - 40 seeds at ss_cold (schematic, 2026-12-24, doc/mismatch.md): 40 of 40 within 8 %,
       -0.81 +- 1.76 %, worst -4.97 %, about 62 CPU-s a seed; seeds 1 and 2 gave the
       transient bench's codes within one code; tests/test_mismatch_dc.py. The transient
       40-seed run was stopped at 22 seeds (all within 8 %). Rerun on the same seeds on
       commit 5689ed8 (2026-12-26, schematic; 2 seeds at ss_cold, 8 at ff, -40 C, 1.32 V,
       wcs; doc/mismatch.md): final codes within one code and the same verdicts against 8 %
       and 4 %, but 9 of 20 passes on another code, 8 of them lower in the loop (open:
       signoff/pending, dc_search_vs_loop).
   * - L5
     - the mismatch bench judges gm against a copy of Rref with its own mismatch draw.
     - moderate
     - the DC bench reads the sample's own Rref in the same run (a floating AC current
       between ga and gb at 1 kHz, checked resistive); the transient bench reads it from a
       step 500 ns long. The cal bench still judges against its own copy (no mismatch
       there, so the copy is the same resistor).
     - tests/test_mismatch_dc.py; doc/mismatch.md.
   * - L6
     - a clone under a path with capitals: ngspice lowercases d_cosim's path, the
       co-simulator loads with 0 ports, done never rises, and the bench fails with a
       measure error that hides the cause (one run in three also hung).
     - moderate
     - the command benches copy the logic's image into the run folder and name it
       relative to it; the decks' include (benches/nowla_logic.inc) names it relative to
       the run folder that signoff gives a deck; ngspice's output is read as it comes and
       the run ends at once on the mismatch warning with a clear message; the whole bench's
       post script fails on it too.
     - tests/test_cosim_path.py (the logic loads and runs from a path with capitals; an
       image named by a capitalised absolute path fails with the d_cosim message; the
       decks' relative name reaches the image); ``signoff sim`` of whole, power and cal at
       tt from a clone in a folder named Nowla_Cap (2026-12-24: 16.72 dB, 12.31 mW,
       1.04 %), and the clean-clone CI run from a folder named Nowla_clone.
   * - L7
     - outside make, ``signoff run`` used the system python3, which has no scikit-rf; the
       whole bench's vb_step_mv sampled V(vb) on the last code step.
     - minor
     - signoff/nowla.toml runs build/venv/bin/python; vb_step_mv samples 0.2 ns before done.
     - the clean-clone CI run (``make check``); ``signoff sim signoff/nowla.toml rf
       --corner tt`` from a plain shell whose python3 has no scikit-rf, in a clone in a
       folder named Nowla_Cap (schematic, 2026-12-24: S21 16.78 dB, NF 1.87 dB, S11
       -16.25 dB, K 18.98, as in CI).

Third review
------------

The drawn core as landed, read against the specification and signoff's own code, with runs
at crossings and seeds that CI never uses.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - ss, 85 C, 1.08 V with bcs passives: the cal bench ends at code 63 with both passes
       clipped; under mismatch 39 of 40 seeds do. At 1.08 V vc sits near the supply, so
       M1's VDS is vc - VGS2: 0.295 V against a saturation voltage of 0.252 V at code 63,
       and the core's gm rose 0.090 mS a code there against 0.186 at mid-range.
     - serious
     - M2 doubled (eight 40 um devices) with the replica's cascodes (32 um) and M3c (4.2 um)
       at its density: at that point M1's VDS at the need is 0.378 V against 0.242 V
       (135 mV of margin), gm slope 0.220 mS a code against 0.266 at mid-range; the range
       re-centred by the DAC's base (48 to 32 units) and M3 (2.76 to 2.1 um); Ld 2.1 nH
       re-tunes the drain, whose capacitance M2 raised. Then, for the passes' spread under
       mismatch, which reached both ends of that range: the span widened, M3 1.4 um (one code
       1.5 former steps) with a base of 16 units (codes 0 to 63 span 24 to 118.5 of the
       former units).
     - ``make sizing`` (doc/sizing.md, "Headroom of M1"); the cal bench prints the gm slope
       at the final code and at mid-range (gm_slope_final_ms, gm_slope_mid_ms);
       ``make crossings`` (doc/crossings.md: nominal codes 17 to 39 at every crossing and
       at tt, sf, fs, none clipped); ``make range-ends`` and signoff/nowla_ends.toml (no
       final code at 0 or 63; clipped passes 0, 1, 0 and 0 of 80 at the four ends,
       2026-12-25, commit 6a7e81c).
   * - E2
     - without mismatch the systematic gm error moves with the corner (-4.02 % at ff,
       -40 C, 1.32 V; +2.51 % at ff, 85 C, 1.08 V, extracted) and extraction adds -1 to
       -1.5 %.
     - moderate
     - yes. The extraction term was vb not settled at the strobe (the comparator's input
       up to 3.8 mV off its DC value after one settling clock, on the schematic too): three
       clocks a bit. The constant terms (the search stops half a code low; the core's gm
       reads 0.7 % under ten replicas through its source loss's body effect): the final
       code is one above the passes' rounded mean. The corner term was the replica's source
       resistor: rsil, whose corner and tempco moved the replicas' VGS against M1's (the
       coil's model holds a fixed R); Rs is now four rppd, 7.8 ohm, within 8 % over the
       corners and temperature. The sense and force lines at the RL heads: built
       (nowla_core's xas, xbs), with the 5 ohm run (doc/force_line.md). Design notes: "vb
       not settled at the strobe", "The search stopped half a code low", "The calibrated
       gm followed the passives' corner and temperature through Rs".
     - the cal bench at every crossing on the extracted core (doc/crossings.md, 2026-12-25,
       commit 6a7e81c: -1.87 to +0.92 %, every point within +-2 %; it was -2.83 to +1.03 %
       with Rs of rsil, and -3.96 to +0.37 % on the schematic before the dynamic and
       constant terms were removed); the cal bench's gm_rep and gm_rep_vb figures at the
       three corners; make force-line.
   * - E7
     - the replica pair's halves had centroids 12 um apart (MA at 7 and 15, MB at 10 and
       18 of the input row), so a gradient along the row entered the pair's offset.
     - minor
     - ABBA: MA at 7 and 18, MB at 10 and 15, with ma/mb, qa/qb and xa/xb lines alike in
       length and layer (extracted: ma 26.4 / mb 26.6 fF, qa 34.5 / qb 35.7 fF, xa 42.1 /
       xb 43.2 fF).
     - tests/test_layout_plan.py (the row's order, and a wrong order fails); LVS in
       ``signoff run signoff/nowla_core.toml``. The mismatch rows run on the schematic,
       which has no gradient, so no run shows the gain.
   * - E3
     - signoff/pending's mim_area_recommended read the kit's MIM.gR (a chip's total MIM
       area, recommended) as 1,748 um2, a factor of 100 low, and so held every release for
       a rule that the core meets.
     - moderate
     - the row removed; the datasheet (section 7, the floorplan) gives MIM.gR as 174,800 um2
       (Mim_gR in the kit's sg13g2_tech_default.json) and the core's cmim as 8,089 um2
       (Cin, Cout, Cvb, Cvc, CLa, CLb, CPC), 4.6 % of it; the chip's own check adds the
       user's MIM.
     - the kit's rule file read (Mim_gR = 174800.00; Mim_g = 5625.0 for one device) and the
       netlists' cmim sizes summed; signoff's DRC does not run MIM.gR.
   * - E4
     - the 'tool:' row values_source_label called it a fault of signoff that its tables
       label the extracted-core rows "schematic"; signoff labels a row "schematic" while any
       cell that its bench lists has no layout, and nowla_iref, nowla_gmref and
       nowla_comparator have none.
     - moderate
     - the row removed; the README, the datasheet (section 5) and the results table's
       footnote (tools/datasheet_plots.py) say so in one line; the table's Source column
       keeps naming the core's netlist from each run folder's cells.spice.
     - tests/test_datasheet_plots.py (each row's source); ``signoff sim signoff/nowla.toml
       cal --corner tt`` (2026-12-25) ends "Schematic of nowla_iref, nowla_gmref,
       nowla_comparator".
   * - E5
     - the replica_gm figure is not the replica's: the cal bench prints
       abs(gm_core*Rref/N - 1) in the held state, with cal_en low.
     - minor
     - the row keeps its figure (the locked row names cal.replica_gm_err_pct), and the
       bench's docstring and the datasheet (section 6, "What the replica_gm row judges")
       say that it judges the core's gm against N/Rref in the held state. Beside it the cal
       bench prints, at the calibrated code with cal_en high and in both chop states, the
       pair's slope as the comparison weighs it (gm_rep_a_ms, gm_rep_b_ms: the change of
       the two drain currents' difference from V(gb) - V(ga) = dV to about 0, by two DC
       points on the core's ports) with replica_pair_err_a_pct and _b_pct =
       100*(gm_rep*Rref - 1), and the pair's small-signal slope at vb (gm_rep_vb_a_ms,
       gm_rep_vb_b_ms; replica_vb_err_a_pct, _b_pct). A small-signal slope at dV itself
       read -4.2 % at ff_hot: not what the comparison weighs.
     - tests/test_nowla_bench.py (known answers, both chop states, the drains' runs
       swapped, missing and garbled files); ``signoff sim signoff/nowla.toml cal --corner
       C`` (extracted, 2026-12-25, commit 4b29baf's bench): row figure -1.44, -2.95 and
       +1.15 %, pair slope -0.57, -2.00 and +0.25 %, replica gm at vb -0.36, -1.39 and
       +2.04 % at tt, ss_cold and ff_hot, the same in both chop states.
   * - E6
     - the held state is not the chip's state after done: held_levels() held chop 0 while
       rtl/nowla_cal.sv leaves chop 1 (pass B's) until the next reset.
     - minor
     - chop 1 in held_levels() (so the rf, cal, code_sweep and model benches) and in
       benches/bias/dc.sp's cal_en = 0 section; benches/mismatch/dc_trim.sp had it.
     - tests/test_nowla_bench.py (held_levels); ``signoff sim signoff/nowla.toml cal
       --corner tt`` and ``bias_dc --corner tt`` (2026-12-25): replica_gm 1.4413 %,
       bias_mw 0.8464 mW and irefp_err_pct 0.0843 %, as in CI run 1 (with cal_en 0 the
       replica and Iref' are off).
   * - E8
     - ``signoff sim signoff/nowla.toml whole --corner tt --out DIR`` loaded no logic when
       DIR is not six levels below the root: benches/nowla_logic.inc named the image
       relative to the default run folder ("Unable to open input file", 0 ports; the bench
       failed with the d_cosim message).
     - moderate
     - the include names the image as $ROOT/build/rtl/nowla_cal_cosim.vvp: signoff links
       it into each deck's run folder under a lowercase name and writes that in, so any run
       folder and any letter case of the project's path hold; the command benches replace
       the same name by their own copy.
     - tests/test_cosim_path.py (the include's name; one ``signoff sim ... whole --corner
       tt --out`` into a folder with capitals elsewhere, marked slow, run by ``make unit``
       and CI); ``signoff sim signoff/nowla.toml whole --corner tt --out
       build/dev/OutCase`` (2026-12-25: code 25, done, 15.80 dB) and ``signoff sim
       signoff/nowla.toml power --corner tt`` (2026-12-25:
       12.72 mW after done, as in CI run 1).
   * - E9
     - stale and doubled figures: R2 said the crossings were not run and R9 that the layout
       was not built; dV at ss_cold was 104.9 mV in the pending list and 108 mV in the
       datasheet; the clipped crossing was 42 mS at code 56 in the design notes and -2.30 %
       at code 63 in doc/crossings.md; records and generated files named the machines'
       temporary folders, and doc/model.md cited the plan by a path.
     - minor
     - R2 and R9 give what was run and built; dV from ``signoff sim signoff/nowla.toml
       bias_dc --corner C`` (schematic, 2026-12-25): 104.9 mV at ss_cold, 127.0 at tt, 148.1
       at ff_hot, in the datasheet and R1; the design note and the datasheet give the
       crossing as recorded (code 63, both passes, -2.30 %) with the held-code series as its
       cause; tools/runref.py names a run by its command, date and commit (folders of
       another checkout as CLONE/...) in tools/datasheet_plots.py, tools/write_s2p.py and
       benches/model/records.py, and the plan by its title and section. The generated files
       were edited by hand as the generators now write them (a rerun needs a full sign-off
       run).
     - tests/test_runref.py, tests/test_datasheet_plots.py, tests/test_write_s2p.py and
       tests/test_model_records.py (nothing written names a temporary folder); ``git grep``
       for the machine folders (tmp, work, root under the file system's root) finds none in tracked non-code files.
