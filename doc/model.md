# The behavioural model of the core

`model/nowla_lna.va` (Verilog-A, compiled by OpenVAF with `make -f Makefile.model model` into
`build/model/nowla_lna.osdi`) is the RF path of `cells/nowla_core.spice` as its equations
read. `benches/model/run_model.py` (the `model` bench) takes every parameter from simulations
of the transistor core at the same corner and calibrated code, and compares the model's S21
with the transistors' at 5.5 GHz.

## Equations

Ports: g, s, d, rfout, vdd, vss (nowla_core's RF ports). Internal nodes: gx (behind Cin), gi
(M1's gate behind rg), m (M1's drain, the cascode node), fs (follower source, before Cout).
With v = V(gi,s) − vgs0:

| part | equation |
|---|---|
| M1 | I(m→s) = id0 + gm·c(v) − gmb·(V(s) − vs0) + gds1·(V(m,s) − (vm0 − vs0)), with c(x) = x + a2·x²/2 + a3·x³/3 for \|x\| ≤ vlin = 0.1 V (so dI/dv = gm·(1 + a2·v + a3·v²)) and its tangent beyond, so that the cubic's far roots give no other DC solution |
| M2 (cascode) | I(d→m) = id0 + gm2·(V(vdd,m) − (vdd0 − vm0)) + gds2·(V(d,m) − (vd0 − vm0)) |
| gate | Cin g–gx; Rbias gx to the bias voltage vg0; cg gx–vss; rg gx–gi; Cgs gi–s; Cgd gi–m |
| nodes | cs s–vss; cm m–vss; rd and cd d–vdd |
| follower | I(vdd→fs) = gm4·c(V(d,fs) − vgs40) (M4 is M1's width at M1's current: its normalised gm(u) is taken as M1's, not fitted to its own sweep); I(fs→vss) = gfs·(V(fs) − vfs0); Cgs4 d–fs; cfs fs–vss; Cout fs–rfout |

All terms are continuous-time (ddt only): no cross, timer, transition, idtmod or absdelay.

## Where each parameter comes from (benches/model/run_model.py)

1. The calibrated code by the DC trim search on the same netlist (`mismatch_dc.trim_search`,
   benches/mismatch/dc_trim.sp: the logic's chopped search replayed on operating points, the
   comparator's offset measured first); the code is held.
2. nowla_top with the code held: operating point (V(s), V(d), V(vb)) and S21 by `.sp`.
3. A copy of nowla_top without its coils and wire loads (nowla_top_y, written in the run
   folder), the core's RF ports g, s, d, rfout and its bias node vb held by DC sources at the
   operating point of step 2:
   - Y-parameters of the four ports at 2.5, 3.5, …, 8.5 GHz (one port driven at a time, the
     others AC shorts), fitted by least squares (`fit_y`, the model's small-signal circuit in
     `y_model`) for gm, gmb, Cgs, Cgd, Cin, Rbias, cg, rg, cs, gds1, cm, gm2, gds2, rd, cd,
     gm4, gfs, Cgs4, cfs, Cout. A weak prior keeps parameters that Y hardly sees (Rbias
     behind Cin) near their starting values; `y_fit_err` prints the worst misfit relative to
     the largest entry of its row.
   - a DC sweep of the gate bias vb by ±60 mV, the source held: I(s) against v, fitted by
     `fit_poly` to id0 + gm_dc·(v + a2·v²/2 + a3·v³/3) over ±40 mV, which gives a2, a3, id0.
   - the DC levels vg0, vgs0, vs0, vd0, vdd0 are the operating point's; vm0 and the follower's
     vgs40, vfs0 are not at the core's ports and are set from M1's VGS (same current density);
     they only place the model's operating point, the small-signal terms act around it.
4. The model (OSDI) in nowla_top's coil environment (the coil and wire-load lines are read from
   cells/nowla_top.spice): S21 at 5.5 GHz, then with gm × 0.92 and × 1.08. The model's DC
   V(s) must equal the transistors' within 2 mV or the bench fails.

Figures: `s21_tran_db`, `s21_model_db`, `s21_err_db` = |difference| (row model_s21, ≤ 0.5 dB),
`s21_gm_lo_db`, `s21_gm_hi_db`, `s21_gm_worst_db` = the lower (row model_gm_error, ≥ 10 dB),
the fitted parameters (`gm_ms`, `cgs_ff`, `cgd_ff`, `a2`, `a3`, …) and the calibration part's.

## The calibration part

`fit_cal` and `cal_gm` in the bench: code → current → gm.

    I_core(code) = k_i·(64 + code) + i_off          (mirror ratio × Iu; i_off takes the
                                                     mirror's offset and the DAC's base, now 48)
    gm(I)        = k_g·I^p                           (p between 0.5, square law, and 1)
    gm_cal       = gm(I_core·(1 + mirror_err)) · (1 + V_os/dV)

mirror_err is the core's relative current error against the replica and DAC (M1/M3 and DAC
mismatch), V_os the comparator offset and dV = Iref·Rref the comparison voltage. k_i, i_off,
k_g and p come from DC simulations of the held core at codes 0, 16, 32, 48, 63 (the calibrated
code left out): the core current and the slope dI/dV(s) of a ±5 mV source sweep, scaled by
gm/(gm + gmb) measured at the calibrated code (gate sweep against source sweep). The bench
prints `gm_cal_model_ms` (the fit's prediction at the calibrated code) against
`gm_cal_tran_ms` (the transistors' at that code) and `gm_cal_err_pct`. The error terms
(mirror_err, V_os) are inputs of this bench; `make model-records` fits them from the
mismatch bench's seeds (section Records).

## What was run

Schematic (no extracted layout), ngspice 45, kit models at each corner.

| corner | code | S21 transistors | S21 model | error | worst S21, gm ±8 % | y_fit_err | gm_cal model / transistors |
|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 25 | 16.94 dB | 17.09 dB | 0.15 dB | 16.71 dB | 0.013 | 40.09 / 40.31 mS |
| ss_cold (1.08 V, −40 C) | 36 | 17.06 dB | 17.21 dB | 0.15 dB | 16.81 dB | 0.015 | 36.76 / 36.92 mS |
| ff_hot (1.32 V, 85 C) | 18 | 16.80 dB | 16.98 dB | 0.17 dB | 16.61 dB | 0.011 | 43.86 / 44.06 mS |

These runs were made while the model was written, with Lg = Ld = 3.3 nH (now 2.7 nH): ss_cold
under `signoff sim … model --corner ss_cold`; tt and ff_hot outside signoff on the same header
and netlist, with the code from a separate calibration run, because the bench's held-state
check then stopped them (the bias had not settled at the end of the calibration run; fixed
since, and the check is now a printed figure with a row of its own, cal_settled). The first
full `signoff run signoff/nowla.toml` with the model (2026-12-24, schematic, still 3.3 nH)
gave s21_err_db 0.151, 0.151, 0.175 dB and s21_gm_worst_db 16.65, 16.81, 16.60 dB at tt,
ss_cold, ff_hot. Fitted at tt: gm 36.5 mS (RF fit) and 40.3 mS (DC gate sweep), gmb 8.5 mS,
Cgs 155 fF, Cgd 57 fF, a2 5.4 /V, a3 1.3 /V², rd 226 Ω, gm4 42 mS, Cout 3.09 pF.
The model tracks the transistors also with Cout mis-sized to 30 fF (a planted fault):
S21 −5.40 dB transistors, −5.25 dB model at tt.

## What it leaves out

- Noise: the model has no noise sources (NF stays a transistor figure).
- The follower's DC current and the supply current; DC levels of m and fs are nominal.
- The nonlinearity of gmb, the cascode and the capacitances: M1's gm(v) (a2, a3 from a DC
  sweep, so no frequency dependence of the distortion) and the follower's, which takes M1's
  normalised curve rather than its own sweep, are the only nonlinear terms. With M1's
  alone the model's IM3 lay 32 dB under the transistors' at tt and -35 dBm a tone; with
  the follower's it lies 3.5 dB over them (IIP3 -9.1 dBm against -7.3 dBm, records below;
  doc/design_notes.md). Both hold over +-vlin = 0.1 V and go on by their tangents, so the
  cubic's far roots give no other DC solution.
- Non-quasi-static effects except what the fit absorbs into rg, cm and gm2: the fitted RF gm
  differs from the DC gm (48.2 against 40.3 mS at tt on the extracted core, records below), which the Y fit trades against Cin and Cgs; Cin itself
  is weakly determined by Y at these frequencies (it varies between corners in the fit).
- The bias network's own dynamics (mirror, DAC, replica): vb is an AC ground.
- The calibration part predicts gm from the code; the bench does not run the search with
  it. The records below run the two-pass search on it, with its offset and mismatch terms
  fitted from the mismatch bench's seeds.

## Records

<!-- records begin -->
Made by `python3 benches/model/records.py -j 2 --model tt=CLONE/build/signoff/nowla/spec/model/tt --model ss_cold=CLONE/build/signoff/nowla/spec/model/ss_cold --model ff_hot=CLONE/build/signoff/nowla/spec/model/ff_hot --iip3 CLONE/build/signoff/nowla` on 2026-12-26 (UTC) at commit b68c4cb ("model records: the side-by-side table reads the recorded mismatch sum..."). Run folders of another checkout (CLONE: such as CI's clean clone) or of none (OUTSIDE): CLONE/build/signoff/nowla, CLONE/build/signoff/nowla/spec/model/ff_hot, CLONE/build/signoff/nowla/spec/model/ss_cold, CLONE/build/signoff/nowla/spec/model/tt (commit 08ef060 ("Datasheet: strobe is high for the third clock of every bit (port table)")). The figures of the model come from model/nowla_lna.va (OpenVAF, ngspice) with the parameters that the model bench fitted to the extracted core (build/gds/nowla_core.gds, capacitance extraction) at the same corner; the transistor figures come from the benches named beside them.

### Model parameters per corner

From the model bench's run folders (`signoff sim signoff/nowla.toml model --corner C [--at temp=T] --out DIR`, or a `signoff run` folder's spec/model/C) (model_params.txt and command.log of each run folder; need: the replica's need without mismatch, where the passes of the bench's DC trim search cross 0 V):

| corner | run folder | code | need (code) | S21 transistors / model (dB) | y_fit_err | gm RF / DC (mS) | a2 (1/V) | a3 (1/V²) | gm_cal model / transistors (mS) |
|---|---|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | CLONE/build/signoff/nowla/spec/model/tt | 20 | 19.24 | 14.97 / 15.11 | 0.009 | 48.0 / 41.0 | 5.40 | 1.61 | 40.39 / 40.97 |
| ss_cold (1.08 V, -40 C) | CLONE/build/signoff/nowla/spec/model/ss_cold | 22 | 20.85 | 15.22 / 15.30 | 0.011 | 42.4 / 38.0 | 6.06 | 1.75 | 37.37 / 37.96 |
| ff_hot (1.32 V, 85 C) | CLONE/build/signoff/nowla/spec/model/ff_hot | 22 | 21.15 | 15.16 / 15.35 | 0.008 | 55.8 / 45.1 | 4.16 | -2.80 | 44.41 / 45.13 |
| ss, 85 C, 1.08 V, wcs | build/model_records/model_ss_hot/spec/model/ss_cold_temp_85.0 | 27 | 26.20 | 14.82 / 14.91 | 0.010 | 46.0 / 37.9 | 4.46 | -3.24 | 36.89 / 37.92 |
| ff, -40 C, 1.32 V, bcs | build/model_records/model_ff_cold/spec/model/ff_hot_temp_-40.0 | 19 | 18.45 | 15.20 / 15.38 | 0.009 | 50.5 / 44.3 | 5.85 | 3.72 | 43.88 / 44.31 |

Every parameter of the model (model_params.txt; DC levels in V, conductances in S, capacitances in F, resistances in ohm):

| parameter | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gm | 0.04803 | 0.04238 | 0.05581 | 0.04603 | 0.0505 |
| gmb | 0.004584 | 0.004582 | 0.004927 | 0.004091 | 0.005139 |
| cgs | 1.809e-13 | 1.734e-13 | 1.949e-13 | 1.812e-13 | 1.871e-13 |
| cgd | 9.752e-14 | 9.527e-14 | 1.02e-13 | 9.917e-14 | 9.702e-14 |
| cin | 1.104e-12 | 1.351e-12 | 9.294e-13 | 1.035e-12 | 1.15e-12 |
| rbias | 1.161e+04 | 1.536e+04 | 8901 | 1.28e+04 | 1.041e+04 |
| cg | 6.218e-14 | 5.772e-14 | 6.675e-14 | 6.372e-14 | 6.134e-14 |
| rg | 4.605 | 4.769 | 4.217 | 4.583 | 4.63 |
| cs | 9.053e-14 | 9.447e-14 | 8.613e-14 | 9.577e-14 | 8.49e-14 |
| gds1 | 0.0001028 | 6.852e-05 | 0.0002246 | 9.892e-05 | 0.0001145 |
| cm | 5.44e-13 | 5.733e-13 | 5.278e-13 | 5.531e-13 | 5.575e-13 |
| gm2 | 0.07844 | 0.07648 | 0.08601 | 0.07632 | 0.08482 |
| gds2 | 0.01142 | 0.009163 | 0.01338 | 0.01069 | 0.0121 |
| rd | 222.5 | 239.5 | 205.3 | 241.5 | 204.9 |
| cd | 2.827e-13 | 2.91e-13 | 2.739e-13 | 2.879e-13 | 2.758e-13 |
| cdm | 1.153e-13 | 1.094e-13 | 1.183e-13 | 1.098e-13 | 1.214e-13 |
| gm4 | 0.04334 | 0.03946 | 0.05175 | 0.03992 | 0.0483 |
| gfs | 0.009796 | 0.008411 | 0.01204 | 0.01008 | 0.0098 |
| cgs4 | 1.174e-13 | 1.172e-13 | 1.205e-13 | 1.137e-13 | 1.235e-13 |
| cfs | 2.521e-13 | 2.579e-13 | 2.476e-13 | 2.602e-13 | 2.463e-13 |
| cout | 3.106e-12 | 3.422e-12 | 2.793e-12 | 3.418e-12 | 2.796e-12 |
| a2 | 5.396 | 6.056 | 4.161 | 4.464 | 5.849 |
| a3 | 1.609 | 1.752 | -2.798 | -3.237 | 3.719 |
| id0 | 0.004779 | 0.003811 | 0.006295 | 0.004847 | 0.004828 |
| vg0 | 0.6506 | 0.7147 | 0.6054 | 0.6905 | 0.6252 |
| vgs0 | 0.644 | 0.7094 | 0.5967 | 0.6838 | 0.6185 |
| vs0 | 0.006606 | 0.005268 | 0.008701 | 0.006699 | 0.006674 |
| vm0 | 0.556 | 0.3706 | 0.7233 | 0.3962 | 0.7015 |
| vd0 | 1.166 | 1.053 | 1.276 | 1.046 | 1.286 |
| vgs40 | 0.644 | 0.7094 | 0.5967 | 0.6838 | 0.6185 |
| vfs0 | 0.5224 | 0.3437 | 0.6792 | 0.362 | 0.6676 |
| vdd0 | 1.2 | 1.08 | 1.32 | 1.08 | 1.32 |

### Linearity over input power (model)

The model in nowla_top's coil environment (run_model.model_deck and top_lines, the ports replaced by sources behind 50 ohm and a 50 ohm load), transients of 160 ns (largest step 1.5 ps, reltol 1e-6), the tones by single-bin DFTs over the last 100 ns (nowla_meas.tone). One tone at 5.5 GHz, -45 to -2.5 dBm; two tones at 5.50 and 5.51 GHz, -55 to -12.5 dBm a tone (worse IM3 side, weaker tone). IIP3 fitted: lines of slope 1 and 3 through the points whose gain is within 0.2 dB of the small-signal gain; the free IM3 slope is printed as a check. Tone runs in build/model_records/tones_END.

| corner | gain (dB) | P1dB in (dBm) | IIP3 fitted (dBm) | fitted over (dBm) | IM3 slope | IIP3 at -35 dBm (dBm) |
|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 15.10 | -6.3 | -8.3 | -50.0 to -30.0 | 3.07 | -8.4 |
| ss_cold (1.08 V, -40 C) | 15.29 | -16.0 | -10.2 | -50.0 to -32.5 | 3.07 | -10.4 |
| ff_hot (1.32 V, 85 C) | 15.34 | above -2.5 (0.82 dB down there) | -6.0 | -45.0 to -27.5 | 3.06 | -5.9 |
| ss, 85 C, 1.08 V, wcs | 14.90 | -6.8 | -8.2 | -50.0 to -32.5 | 3.07 | -8.4 |
| ff, -40 C, 1.32 V, bcs | 15.38 | -6.9 | -8.0 | -47.5 to -30.0 | 3.06 | -8.0 |

Against the transistors at tt, -35 dBm a tone: the iip3 bench (`signoff run signoff/nowla.toml`, commit 08ef060 ("Datasheet: strobe is high for the third clock of every bit (port table)"), folder CLONE/build/signoff/nowla, benches/nowla_bench.py iip3: the code by the DC trim search, then the same tones; the schematic core, as its row sets it):

| | fundamental (dBm) | IM3 (dBm) | IIP3 (dBm) |
|---|---|---|---|
| transistors (iip3 bench, code 20) | -19.34 | -75.96 | -6.69 |
| model (tt parameters) | -19.98 | -73.22 | -8.38 |
| model − transistors | -0.64 | +2.75 | -1.70 |

The model's nonlinearity is M1's gm(v) (a2, a3 from the model bench's DC sweep of the gate bias) and the follower's, which takes the same normalised gm(u) (M4 is M1's width at M1's current); both hold over +-vlin = 0.1 V and go on by their tangents. At tt and -35 dBm its IM3 is -73.2 dBm; with a3 = 0 it is -72.7 dBm and with a2 = 0 -98.2 dBm, so it comes mostly from a2, and it lies 2.7 dB over the transistors'. With M1 alone nonlinear the model's IM3 lay some 32 dB under them (doc/design_notes.md): in the model the follower's term, whose output current swings by a large share of its bias, makes most of the IM3 (a2 and a3 act on M1 and the follower alike in the two runs above). A one-tone sweep ends where the model's run fails, if it does; the table gives the compression reached before it. On transistors, two tones of -25 dBm each compress the output by 1 dB (benches/nowla_bench.py, iip3's notes).

### Calibration over many seeds (model's calibration part)

The calibration part (run_model.fit_cal's k_i, i_off, p from each model run's command.log; k_g from its gm_cal_model_ms; run_model.cal_gm) with the chopped two-pass search of rtl/nowla_cal.sv in numpy: pass A's comparator says 1 when gm(1 + e) > gm0(1 − o), pass B's when gm(1 − e) < gm0(1 + o); pass A keeps a trial bit when it says 0, pass B when it says 1; code = min(63, (a + b + 3) >> 1); clip when a pass ends at 0 or 63. gm0 = N/Rref is the calibration part's gm at the replica's need without mismatch: where the two passes of the model bench's own DC trim search (on the extracted core, its dc_trim.log) cross 0 V, as x_c below (the calibrated code + 0.5 for a run without that search). Per seed (numpy default_rng, seed [20261225, corner index], 1000 seeds a corner): o, e and r normal with the fitted means and sigmas, m normal about 0 with its fitted sigma. The core's gm is cal_gm(code, mirror_err = m)·(1 + r); its error is against gm0.

The terms, all from the mismatch bench's runs at the same corner (benches/mismatch_dc.py, the DC trim search on the schematic, one run a seed; `signoff sim signoff/nowla.toml mismatch --corner C [--at temp=T] --samples S`): each seed's cmp_offset_mv (the comparator's offset, bisected in place behind the replica's loads) and its twelve trial records (v(xa) − v(xb) at each trial code). A line through each pass's last 4 trials meets 0 V at x_a0 (pass A) and x_b0 (pass B). The chopped replica error (pair ΔVT and load mismatch) is e = −s·(x_a0 − x_b0)/2 and the comparator's o = −s·Vos/slope, with s = dln(gm)/dcode of the calibration part; the replica's need x_c = (x_a0 + x_b0)/2 spreads with the current that replica and core share (M3, DAC units, Iref: m, 1 + m = I(mean x_c)/I(x_c)); r, the core against N × replica (replica against core ΔVT and ΔL, Iref' against Iref, systematic), is the seed's gm_err_pct against what its final code gives at x_c.

| corner | mismatch runs | seeds | Vos (mV) | slope (mV/code) | o (%) | e (%) | e·ΔV (mV) | m σ (%) | r (%) | x_c (code) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | build/model_records/mismatch_tt | 38 | -0.63 ± 1.18 | 3.10 | +0.34 ± 0.64 | +0.63 ± 4.36 | +0.90 ± 5.48 | 10.59 | -0.43 ± 1.31 | 19.4 ± 3.9 |
| ss_cold (1.08 V, -40 C) | build/mismatch_200 | 200 | -0.80 ± 1.10 | 2.54 | +0.53 ± 0.74 | -0.02 ± 4.70 | -0.03 ± 4.92 | 15.90 | +0.14 ± 1.46 | 21.6 ± 5.8 |
| ff_hot (1.32 V, 85 C) | build/model_records/mismatch_ff_hot | 39 | -0.76 ± 1.59 | 3.03 | +0.37 ± 0.78 | +0.50 ± 3.72 | +0.82 ± 5.49 | 9.14 | -0.16 ± 1.00 | 21.2 ± 3.6 |
| ss, 85 C, 1.08 V, wcs | build/range_ends/ss_hot_wcs | 40 | -0.75 ± 1.17 | 2.34 | +0.41 ± 0.65 | +0.50 ± 4.19 | +0.69 ± 5.30 | 8.93 | +0.28 ± 1.08 | 26.0 ± 4.2 |
| ff, -40 C, 1.32 V, bcs | build/range_ends/ff_cold_bcs | 40 | -0.68 ± 1.25 | 3.27 | +0.37 ± 0.70 | +0.47 ± 4.61 | +0.66 ± 5.69 | 13.03 | -1.19 ± 1.46 | 18.2 ± 4.4 |

The mismatch runs: tt (1.2 V, 27 C): `signoff sim signoff/nowla.toml mismatch --corner tt --samples 40 --out build/model_records/mismatch_tt`; ss_cold (1.08 V, -40 C): `signoff sim signoff/nowla.toml mismatch --corner ss_cold --samples 200 --out build/mismatch_200`; ff_hot (1.32 V, 85 C): `signoff sim signoff/nowla.toml mismatch --corner ff_hot --samples 40 --out build/model_records/mismatch_ff_hot`; ss, 85 C, 1.08 V, wcs: `signoff sim signoff/nowla.toml mismatch --corner ss_cold --at temp=85 --samples 40 --out build/range_ends/ss_hot_wcs`; ff, -40 C, 1.32 V, bcs: `signoff sim signoff/nowla.toml mismatch --corner ff_hot --at temp=-40 --samples 40 --out build/range_ends/ff_cold_bcs` (ss_cold's as `make mismatch-200` makes it; `make range-ends` runs the range ends' points and seeds by signoff/nowla_ends.toml's corners ss_hot_wcs and ff_cold_bcs into the same folders, when they are the defaults).

(mean ± sigma over the seeds.) The architecture's budget at ss_cold (Nowla architecture, section Budgets: calibration error of the core gm): pair ΔVT e σ 3.4 % (3.4 mV over 100 mV), comparator offset and RL mismatch o σ ≤ 1.5 %. Here the load mismatch falls into e: its offset in v(xa) − v(xb) moves the two passes' zero crossings apart as the pair's ΔVT does, and the bench's offset bisection sees the comparator alone.

Cross-check of the shared current's spread by a block bench: `signoff sim signoff/nowla.toml bias_dc --corner ss_cold --samples 40 -j 2 --out build/model_records/bias_dc_ss_cold` (benches/bias/dc.sp: the references, the DAC and a diode standing in for M3) gives code_need 26.7 without mismatch and 26.4 ± 4.9 codes over 40 samples, the DAC unit 0.785 µA ± 6.66 %; the mismatch bench's x_c at ss_cold spreads by 5.8 codes.

| corner | source | seeds | gm error mean ± σ (%) | worst (%) | within 8 % | clipped passes | final code 0 or 63 | final codes |
|---|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | model | 1000 | +0.99 ± 1.49 | +5.66 | 1000 | 0 | 0 | 11 to 38 |
| tt (1.2 V, 27 C) | transistors (build/model_records/mismatch_tt) | 38 (2 failed) | +0.86 ± 1.44 | +4.17 | 38 | 0 | 0 | 12 to 29 |
| ss_cold (1.08 V, -40 C) | model | 1000 | +1.67 ± 1.71 | +7.89 | 1000 | 2 | 0 | 10 to 56 |
| ss_cold (1.08 V, -40 C) | transistors (build/mismatch_200) | 200 | +1.43 ± 1.48 | +5.26 | 200 | 0 | 0 | 8 to 43 |
| ff_hot (1.32 V, 85 C) | model | 1000 | +1.16 ± 1.15 | +6.25 | 1000 | 0 | 0 | 13 to 39 |
| ff_hot (1.32 V, 85 C) | transistors (build/model_records/mismatch_ff_hot) | 39 (1 failed) | +1.05 ± 1.09 | +3.20 | 39 | 0 | 0 | 15 to 29 |
| ss, 85 C, 1.08 V, wcs | model | 1000 | +1.46 ± 1.21 | +5.69 | 1000 | 0 | 0 | 18 to 48 |
| ss, 85 C, 1.08 V, wcs | transistors (build/range_ends/ss_hot_wcs) | 40 | +1.19 ± 1.19 | +3.67 | 40 | 0 | 0 | 19 to 35 |
| ff, -40 C, 1.32 V, bcs | model | 1000 | +0.43 ± 1.70 | +6.54 | 1000 | 0 | 0 | 7 to 46 |
| ff, -40 C, 1.32 V, bcs | transistors (build/range_ends/ff_cold_bcs) | 40 | -0.03 ± 1.65 | +3.51 | 40 | 0 | 0 | 10 to 29 |

Side by side at ss_cold (the row gm_mismatch's corner):

| | seeds | mean (%) | σ (%) | worst (%) | within 8 % | clipped passes |
|---|---|---|---|---|---|---|
| model, calibration part | 1000 | +1.67 | 1.71 | +7.89 | 1000 of 1000 | 2 |
| transistors, seeds 1 to 40 of the runs used | 40 | +1.07 | 1.52 | +4.44 | 40 of 40 | 0 |
| transistors, every seed of the runs used | 200 | +1.43 | 1.48 | +5.26 | 200 of 200 | 0 |
| transistors, doc/mismatch.md, 40 seeds (as recorded there; clipped: runs with a clipped pass) | 40 | +1.07 | 1.52 | +4.44 | 40 of 40 | 0 |
| transistors, doc/mismatch_200.md, 200 seeds (as recorded there; clipped: runs with a clipped pass) | 200 | +1.43 | 1.48 | +5.26 | 200 of 200 | 0 |

At ss_cold 29 of the model's 1000 seeds lie beyond ±5 %, 0 of them with a clipped pass or a final code at 0 or 63. The transistors' 200 seeds here: 0 clipped passes, 0 final codes at 0 or 63.

![model records](model_records.png) Left: the model's output power, two-tone fundamental and IM3 against input power at tt, with the fitted slope-1 and slope-3 lines. Right: gm error after calibration at ss_cold, the model's calibration part against the transistors' DC trim search.
<!-- records end -->
