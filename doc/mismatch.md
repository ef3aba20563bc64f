# Calibration under mismatch at ss_cold

Row gm_mismatch (the specification: at 1.08 V, slow corner, -40 C, with mismatch, the core's
gm ends within 8 % of N/Rref in at least 38 of 40 seeds, from short DC benches on the
schematic). signoff runs one sample a run and keeps its mismatch draw across every analysis
of that run (`signoff help spec`).

## The row's bench: a DC trim search a sample

Bench `mismatch` (signoff/nowla.toml): benches/mismatch_dc.py runs the deck
benches/mismatch/dc_trim.sp once a sample. It lists nowla_iref, nowla_gmref and
nowla_comparator (simulated as signoff supplies them) and includes the schematic
cells/nowla_core.spice itself, so the row stays on the schematic once the core is drawn. The
whole IP (nowla_top with its coils and kit buffers) has the logic's outputs held by DC sources
at its logic ports. In one ngspice run:

1. Comparator offset. At the search's first trial (code 32, chop 0, cal_en 1), a
   differential current from xb into xa moves v(xa) - v(xb) at the comparator's inputs behind
   the replica's own loads (RL, CL). Each step is a transient from that operating point with
   one strobe through nowla_top's kit clock buffer (100 ps edges from 50 ohm, 8 ns to
   decide). The ends of the +-25 mV range must decide 0 and 1; 11 bisection steps then give
   the DC v(xa) - v(xb) at which q flips (to 25 uV; one code moves it by about 1 mV).
2. The search as rtl/nowla_cal.sv does it: six trials a pass from the MSB, each an
   operating point at the trial code; cmp = 1 when the trial's v(xa) - v(xb) lies above the
   offset. Pass A (chop 0) keeps a bit when cmp = 0, pass B (chop 1) when cmp = 1;
   code = min(63, (code_a + code_b + 3) >> 1); clip when a pass ends at 0 or 63. The Python step
   replays the deck's trial records with the same rule and fails unless they give the
   deck's codes; it also fails unless dV = V(gb) - V(ga) is above 50 mV and within 1 % in
   every trial (the self-biased reference running in every operating point).
3. The state after done (final code, cal_en 0, chop 1, strobe low): the core's gm by a
   100 MHz AC probe from the 50 ohm input, the current in Ls (v(s)/Z(Ls)) against
   v(gi) - v(s); Cgs draws 0.1 % of the drain current there.
4. Rref of the same sample: a floating AC current between ga and gb (the ends of the rppd
   string in nowla_gmref that sets dV = Iref*Rref) at 1 kHz; the cascoded source and sink
   at the string's ends are megohms. The reading is flat from DC to 1 MHz (below). The bench
   fails unless the probe reads resistive (|Im| under 0.1 % of Re).

It prints code, code_a, code_b, clip, cmp_offset_mv, gm_core_ms, rref_ohm,
gm_err_pct = 100*(gm*Rref/N - 1) with N = 10, and gm_within_8pct (1 or 0); for the rows of
signoff/nowla_ends.toml (the four ends of the ranges) also gm_within_4pct (1 or 0),
clip_passes (0, 1 or 2: the passes that ended at code 0 or 63) and code_at_end (1 when the
final code is 0 or 63). The search is the
settled (DC) decision: it leaves out the comparator's noise (an estimate from .noise, row
cmp_noise) and the settling within a trial clock, which the transient calibration below
includes.

## The transient calibration: a make target

Bench `mismatch_tran` (benches/nowla_bench.py mismatch_tran), run by `make mismatch-tran`:
the whole IP powered up from 0 V, the logic (rtl/nowla_cal.sv through d_cosim) calibrating
on the sample's transistors (2.5 to 3 CPU-minutes a sample on the schematic, 5 to 6 on the
extracted core, on this machine shared with other runs); then the core's gm from a 2 mV,
100 MHz probe tone, and the sample's own Rref from a 100 uA current step from ga into gb
after it (the change of V(gb) - V(ga), 10 ns averages, the second 500 ns after the step).
No row reads it. It simulates what signoff gives for nowla_core (the extracted core once
drawn; `--schematic` for the schematic).

Why 500 ns: the impedance between ga and gb is Rref only at low frequency. An AC sweep of the
floating probe at ss_cold (schematic, seed 1, final state) read 272.35 ohm from 1 Hz to
1 MHz (a DC difference of two operating points at +-50 uA: 272.348 ohm) but 267.7 ohm at
10 MHz and 266.8 ohm at 100 MHz: the string's ends see shunts through the bias stacks. A
first cut read the step 10 ns after it and got 268.4 ohm, 1.5 % low.

### The DC search beside the transient loop

The rows of the calibration under mismatch (gm_mismatch here, the four range ends of
signoff/nowla_ends.toml) are judged by the DC search, which stands in for the product's loop.
The same seeds through both, on the schematic (2026-12-26, commit 5689ed8):
`signoff sim signoff/nowla.toml mismatch --corner ss_cold --samples 2 -j 1` and
`signoff sim signoff/nowla.toml mismatch_tran --corner ss_cold --samples 2 --schematic -j 1`;
`signoff sim signoff/nowla_ends.toml mismatch --corner ff_cold_wcs --samples 8 -j 1` and
`signoff sim signoff/nowla_ends.toml mismatch_tran --corner ff_cold_wcs --samples 8 --schematic -j 1`
(ff, -40 C, 1.32 V, wcs passives: the end that misses gm_within_4pct). Both expand nowla_top
alike and read the same Rref to 0.03 ohm.

| corner | seed | DC: code_a, code_b, code | transient: code_a, code_b, code | gm error DC | gm error transient | transient gm / DC gm |
|---|---|---|---|---|---|---|
| ss_cold | 1 | 16, 14, 16 | 15, 14, 16 | +1.06 % | +0.95 % | -0.10 % |
| ss_cold | 2 | 25, 20, 24 | 25, 19, 23 | +0.25 % | -1.28 % | -1.53 % |
| ff_cold_wcs | 1 | 15, 13, 15 | 15, 13, 15 | +1.35 % | +1.68 % | +0.33 % |
| ff_cold_wcs | 2 | 20, 17, 20 | 20, 16, 19 | -0.15 % | -1.45 % | -1.30 % |
| ff_cold_wcs | 3 | 19, 15, 18 | 19, 15, 18 | -0.88 % | -0.56 % | +0.33 % |
| ff_cold_wcs | 4 | 11, 10, 12 | 11, 9, 11 | -1.59 % | -3.50 % | -1.94 % |
| ff_cold_wcs | 5 | 22, 22, 23 | 22, 21, 23 | +1.03 % | +1.36 % | +0.32 % |
| ff_cold_wcs | 6 | 14, 32, 24 | 15, 32, 25 | +1.11 % | +2.99 % | +1.86 % |
| ff_cold_wcs | 7 | 9, 23, 17 | 7, 23, 16 | +2.55 % | +1.12 % | -1.40 % |
| ff_cold_wcs | 8 | 8, 15, 13 | 7, 14, 12 | +5.61 % | +4.27 % | -1.26 % |

What the run shows: the two agree to one final code in all 10 seeds, and give the same
verdict on every seed against 8 % and against 4 % (seed 8 at ff_cold_wcs is outside 4 % in
both: +5.61 % and +4.27 %). They do not decide alike: 9 of the 20 passes end on another
code, 8 of them lower in the transient (one by two codes, seed 7's pass A), and 6 of the 10
final codes differ by one, 5 of them lower. At the same final code the two read the core's gm
within 0.33 % (the AC probe against the probe tone, 4 seeds). A shift that lowers pass A and
pass B alike is not the comparator's static offset, which the chop cancels. The DC search
takes each trial as an operating point and the comparator's offset once (code 32, chop 0);
the loop decides each trial after two clocks of settling, with the strobe's own transient
(vb's and the replica heads' residue, the comparator's kickback and its offset at the
trial's common mode). Not run: other ends, the
extracted core, more seeds; the cause of the lower decisions is not yet taken apart
(signoff/pending, dc_search_vs_loop).

Reading of the DC run below (circuit with the cascode bias vc): the final code spreads from 8
to 52 (median 26), lower than in the transient runs before vc (17 to 62). No pass clipped,
but three passes came within 5 codes of 0 (seed 31: pass A at 1; seed 7: pass B at 3;
seed 34: pass A at 5); the passes split by up to 26 codes (seed 38). The comparator offset
of the 40 samples is -0.60 mV +- 1.09 mV (mean, sigma; input common mode 0.75 to 0.86 V
at 1.08 V), and dV = Iref*Rref ranges from 90 to 128 mV over the trials (under the plan's 100 mV in
some seeds, signoff/pending dv_mismatch_ss_cold).

The transient run below (`make mismatch-tran`, extracted core) was stopped after 22 of its
40 seeds for time (5 to 6 CPU-minutes a seed); its seed 11 ended at code 6 (pass B at 3),
under the code 8 that the crossings runs mark. Its seeds are not the DC run's draws (the
extracted core has other devices), so the two tables are compared as spreads, not seed by seed.

The seed tables below are written by benches/mismatch_doc.py (`python3
benches/mismatch_doc.py dc` for the DC bench, `make mismatch-tran` for the transient one).

<!-- mismatch begin -->
## DC trim search (bench mismatch, the row)

Made by `signoff sim signoff/nowla.toml mismatch --corner ss_cold --samples 40 -j 5` (schematic, fixed seeds 1..40, 6.6 min on 5 cores, 50 CPU-s a seed), written here by `python3 benches/mismatch_doc.py dc`.

**40 of 40 seeds within 8 %** (row met: at least 95%); error +1.07 % +- 1.52 % (mean, sigma), worst +4.44 %; 0 runs with a clipped pass; 0 final codes at 0 or 63; 0 failed runs.

| seed | code | code_a | code_b | clip | offset (mV) | gm (mS) | Rref (ohm) | gm error (%) |
|---|---|---|---|---|---|---|---|---|
| 1 | 16 | 16 | 14 | 0 | +1.297 | 36.971 | 273.35 | +1.06 |
| 2 | 24 | 25 | 20 | 0 | -0.184 | 36.879 | 271.84 | +0.25 |
| 3 | 22 | 23 | 18 | 0 | +0.036 | 36.828 | 271.65 | +0.04 |
| 4 | 16 | 16 | 14 | 0 | +0.209 | 35.873 | 273.15 | -2.01 |
| 5 | 27 | 26 | 26 | 0 | +0.280 | 37.311 | 270.89 | +1.07 |
| 6 | 27 | 16 | 36 | 0 | -0.458 | 37.499 | 271.78 | +1.91 |
| 7 | 21 | 11 | 29 | 0 | -1.265 | 37.301 | 274.30 | +2.32 |
| 8 | 12 | 7 | 15 | 0 | +0.456 | 38.051 | 273.13 | +3.93 |
| 9 | 24 | 24 | 21 | 0 | -0.720 | 37.273 | 274.26 | +2.23 |
| 10 | 19 | 13 | 22 | 0 | -0.715 | 36.642 | 272.14 | -0.28 |
| 11 | 21 | 19 | 21 | 0 | +0.670 | 36.538 | 274.69 | +0.37 |
| 12 | 22 | 21 | 21 | 0 | -2.505 | 37.373 | 272.38 | +1.79 |
| 13 | 19 | 15 | 20 | 0 | -0.382 | 37.679 | 272.34 | +2.62 |
| 14 | 27 | 33 | 19 | 0 | -0.647 | 37.365 | 271.39 | +1.41 |
| 15 | 20 | 19 | 18 | 0 | +0.248 | 37.019 | 274.60 | +1.65 |
| 16 | 13 | 12 | 11 | 0 | +0.346 | 36.586 | 271.56 | -0.65 |
| 17 | 26 | 25 | 25 | 0 | -0.086 | 36.694 | 274.12 | +0.59 |
| 18 | 33 | 33 | 30 | 0 | -1.233 | 36.718 | 274.37 | +0.74 |
| 19 | 21 | 21 | 19 | 0 | -0.916 | 35.942 | 273.95 | -1.54 |
| 20 | 18 | 20 | 13 | 0 | -1.943 | 37.681 | 272.96 | +2.85 |
| 21 | 25 | 23 | 24 | 0 | -0.893 | 36.873 | 272.30 | +0.40 |
| 22 | 26 | 23 | 26 | 0 | +0.817 | 36.748 | 273.23 | +0.41 |
| 23 | 25 | 22 | 26 | 0 | -0.722 | 37.664 | 271.38 | +2.21 |
| 24 | 21 | 21 | 18 | 0 | +1.404 | 36.411 | 272.23 | -0.88 |
| 25 | 15 | 10 | 17 | 0 | +0.155 | 37.558 | 273.87 | +2.86 |
| 26 | 27 | 21 | 30 | 0 | -3.824 | 37.021 | 273.63 | +1.30 |
| 27 | 25 | 23 | 25 | 0 | -0.720 | 37.136 | 272.28 | +1.12 |
| 28 | 17 | 13 | 19 | 0 | +0.707 | 36.249 | 272.87 | -1.09 |
| 29 | 17 | 17 | 14 | 0 | +0.613 | 38.135 | 269.81 | +2.89 |
| 30 | 31 | 26 | 33 | 0 | -0.964 | 38.195 | 273.43 | +4.44 |
| 31 | 19 | 16 | 20 | 0 | -0.364 | 36.434 | 273.00 | -0.53 |
| 32 | 26 | 22 | 27 | 0 | -1.014 | 36.603 | 272.52 | -0.25 |
| 33 | 25 | 27 | 20 | 0 | -1.526 | 37.194 | 273.31 | +1.65 |
| 34 | 18 | 18 | 16 | 0 | -0.162 | 36.690 | 275.18 | +0.96 |
| 35 | 24 | 22 | 24 | 0 | -3.823 | 37.078 | 272.73 | +1.13 |
| 36 | 23 | 21 | 23 | 0 | +0.255 | 36.736 | 275.17 | +1.09 |
| 37 | 23 | 27 | 17 | 0 | -0.818 | 37.791 | 272.42 | +2.95 |
| 38 | 12 | 12 | 10 | 0 | -2.382 | 36.810 | 273.26 | +0.59 |
| 39 | 14 | 12 | 13 | 0 | -1.296 | 36.099 | 272.30 | -1.70 |
| 40 | 16 | 14 | 15 | 0 | -0.755 | 37.779 | 272.49 | +2.94 |
<!-- mismatch end -->

<!-- mismatch_tran begin -->
## Transient calibration (bench mismatch_tran, make mismatch-tran)

Made by `signoff sim signoff/nowla.toml mismatch_tran --corner ss_cold --samples 40 -j 2` (the extracted nowla_core, fixed seeds), stopped after 22 of 40 seeds had finished; written here by `python3 benches/mismatch_doc.py tran --collect`.

**22 of 22 seeds within 8 %** (a stopped run, no verdict: at least 95%); error -1.18 % +- 1.23 % (mean, sigma), worst -3.18 %; 0 runs with a clipped pass; 0 final codes at 0 or 63; 0 failed runs.

| seed | code | code_a | code_b | clip | gm (mS) | Rref (ohm) | gm error (%) |
|---|---|---|---|---|---|---|---|
| 1 | 26 | 28 | 24 | 0 | 36.578 | 273.25 | -0.05 |
| 2 | 23 | 24 | 22 | 0 | 35.980 | 271.17 | -2.43 |
| 3 | 32 | 33 | 31 | 0 | 36.668 | 273.35 | +0.23 |
| 4 | 33 | 30 | 36 | 0 | 36.185 | 271.60 | -1.72 |
| 5 | 33 | 41 | 25 | 0 | 36.169 | 274.40 | -0.75 |
| 6 | 32 | 24 | 39 | 0 | 36.896 | 272.24 | +0.44 |
| 7 | 21 | 24 | 17 | 0 | 36.563 | 273.06 | -0.16 |
| 8 | 24 | 19 | 28 | 0 | 36.493 | 273.68 | -0.13 |
| 9 | 22 | 19 | 24 | 0 | 35.392 | 273.56 | -3.18 |
| 10 | 29 | 33 | 24 | 0 | 36.718 | 271.48 | -0.32 |
| 11 | 6 | 8 | 3 | 0 | 36.150 | 273.46 | -1.14 |
| 12 | 17 | 19 | 14 | 0 | 35.623 | 273.77 | -2.47 |
| 13 | 17 | 25 | 9 | 0 | 36.406 | 273.20 | -0.54 |
| 14 | 12 | 12 | 12 | 0 | 35.900 | 273.19 | -1.93 |
| 15 | 8 | 9 | 7 | 0 | 35.839 | 272.48 | -2.35 |
| 16 | 21 | 17 | 25 | 0 | 36.005 | 272.26 | -1.97 |
| 17 | 32 | 27 | 36 | 0 | 36.692 | 272.34 | -0.07 |
| 18 | 34 | 43 | 24 | 0 | 35.457 | 274.00 | -2.85 |
| 19 | 41 | 51 | 31 | 0 | 36.642 | 275.41 | +0.92 |
| 20 | 13 | 14 | 12 | 0 | 36.341 | 273.10 | -0.75 |
| 21 | 13 | 16 | 9 | 0 | 35.888 | 274.19 | -1.60 |
| 22 | 32 | 39 | 25 | 0 | 35.641 | 272.06 | -3.04 |
<!-- mismatch_tran end -->
