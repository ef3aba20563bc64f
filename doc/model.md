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
Made by `python3 benches/model/records.py --out build/dev/records/rec --model tt=CLONE/build/signoff/nowla/spec/model/tt --model ss_cold=CLONE/build/signoff/nowla/spec/model/ss_cold --model ff_hot=CLONE/build/signoff/nowla/spec/model/ff_hot --model ss_hot=build/dev/va/model_ss_hot --model ff_cold=build/dev/va/model_ff_cold --mismatch tt=build/dev/records/mismatch_tt --mismatch ff_hot=build/dev/records/mismatch_ff_hot --iip3 CLONE/build/signoff/nowla --bias build/dev/records/bias_ss_cold` on 2026-12-25 (UTC) at commit 5e14e3c ("Model: the follower's current takes M1's normalised gm curve, and bot..."), with uncommitted changes. Run folders of another checkout (CLONE: such as CI's clean clone) or of none (OUTSIDE): CLONE/build/signoff/nowla, CLONE/build/signoff/nowla/spec/model/ff_hot, CLONE/build/signoff/nowla/spec/model/ss_cold, CLONE/build/signoff/nowla/spec/model/tt (commit 5e14e3c ("Model: the follower's current takes M1's normalised gm curve, and bot...")). The figures of the model come from model/nowla_lna.va (OpenVAF, ngspice) with the parameters that the model bench fitted to the extracted core (build/gds/nowla_core.gds, capacitance extraction) at the same corner; the transistor figures come from the benches named beside them.

### Model parameters per corner

From the model bench's run folders (`signoff sim signoff/nowla.toml model --corner C [--at temp=T] --out DIR`, or a `signoff run` folder's spec/model/C) (model_params.txt and command.log of each run folder; need: the replica's need without mismatch, where the passes of the bench's DC trim search cross 0 V):

| corner | run folder | code | need (code) | S21 transistors / model (dB) | y_fit_err | gm RF / DC (mS) | a2 (1/V) | a3 (1/V²) | gm_cal model / transistors (mS) |
|---|---|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | CLONE/build/signoff/nowla/spec/model/tt | 26 | 25.99 | 15.99 / 16.21 | 0.009 | 48.2 / 40.3 | 5.14 | -0.76 | 40.13 / 40.33 |
| ss_cold (1.08 V, -40 C) | CLONE/build/signoff/nowla/spec/model/ss_cold | 28 | 27.75 | 16.11 / 16.33 | 0.011 | 42.2 / 37.0 | 5.78 | -1.79 | 36.83 / 37.00 |
| ff_hot (1.32 V, 85 C) | CLONE/build/signoff/nowla/spec/model/ff_hot | 36 | 36.54 | 16.24 / 16.46 | 0.007 | 59.1 / 45.2 | 3.26 | -10.01 | 44.87 / 45.18 |
| ss, 85 C, 1.08 V, wcs | build/dev/va/model_ss_hot/spec/model/ss_cold_temp_85.0 | 43 | 43.68 | 16.01 / 16.22 | 0.009 | 49.2 / 38.0 | 3.68 | -9.62 | 37.75 / 37.95 |
| ff, -40 C, 1.32 V, bcs | build/dev/va/model_ff_cold/spec/model/ff_hot_temp_-40.0 | 22 | 21.90 | 16.05 / 16.30 | 0.009 | 49.3 / 43.3 | 5.68 | 1.91 | 43.14 / 43.28 |

Every parameter of the model (model_params.txt; DC levels in V, conductances in S, capacitances in F, resistances in ohm):

| parameter | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gm | 0.04825 | 0.04216 | 0.05909 | 0.04921 | 0.04931 |
| gmb | 0.004567 | 0.004452 | 0.00503 | 0.003765 | 0.005372 |
| cgs | 1.8e-13 | 1.72e-13 | 1.998e-13 | 1.876e-13 | 1.828e-13 |
| cgd | 9.831e-14 | 9.589e-14 | 1.065e-13 | 1.031e-13 | 9.673e-14 |
| cin | 1.06e-12 | 1.273e-12 | 8.467e-13 | 9.082e-13 | 1.163e-12 |
| rbias | 1.274e+04 | 1.797e+04 | 8591 | 1.278e+04 | 1.176e+04 |
| cg | 6.373e-14 | 5.972e-14 | 6.994e-14 | 6.836e-14 | 6.145e-14 |
| rg | 4.264 | 4.398 | 3.604 | 4.047 | 4.291 |
| cs | 8.851e-14 | 9.221e-14 | 8.37e-14 | 9.225e-14 | 8.348e-14 |
| gds1 | 6.071e-05 | 4.016e-05 | 0.0001495 | 6.83e-05 | 6.2e-05 |
| cm | 2.964e-13 | 3.037e-13 | 2.867e-13 | 2.965e-13 | 3.022e-13 |
| gm2 | 0.05852 | 0.05426 | 0.067 | 0.05631 | 0.06317 |
| gds2 | 0.005565 | 0.004208 | 0.006831 | 0.005305 | 0.005743 |
| rd | 242.1 | 264.2 | 219.1 | 264.6 | 220.9 |
| cd | 2.073e-13 | 2.111e-13 | 2.03e-13 | 2.086e-13 | 2.058e-13 |
| gm4 | 0.04423 | 0.03984 | 0.05546 | 0.04236 | 0.04868 |
| gfs | 0.01003 | 0.008539 | 0.013 | 0.011 | 0.009883 |
| cgs4 | 1.176e-13 | 1.173e-13 | 1.215e-13 | 1.144e-13 | 1.237e-13 |
| cfs | 2.522e-13 | 2.579e-13 | 2.485e-13 | 2.611e-13 | 2.462e-13 |
| cout | 3.105e-12 | 3.421e-12 | 2.792e-12 | 3.416e-12 | 2.796e-12 |
| a2 | 5.144 | 5.777 | 3.261 | 3.683 | 5.682 |
| a3 | -0.7624 | -1.79 | -10.01 | -9.625 | 1.907 |
| id0 | 0.004784 | 0.003765 | 0.006752 | 0.005146 | 0.004759 |
| vg0 | 0.6548 | 0.7166 | 0.6227 | 0.7044 | 0.6268 |
| vgs0 | 0.6482 | 0.7114 | 0.6134 | 0.6973 | 0.6203 |
| vs0 | 0.006612 | 0.005205 | 0.009334 | 0.007114 | 0.006578 |
| vm0 | 0.5518 | 0.3686 | 0.7066 | 0.3827 | 0.6997 |
| vd0 | 1.157 | 1.046 | 1.26 | 1.034 | 1.278 |
| vgs40 | 0.6482 | 0.7114 | 0.6134 | 0.6973 | 0.6203 |
| vfs0 | 0.5089 | 0.3348 | 0.6464 | 0.3365 | 0.6572 |
| vdd0 | 1.2 | 1.08 | 1.32 | 1.08 | 1.32 |

### Linearity over input power (model)

The model in nowla_top's coil environment (run_model.model_deck and top_lines, the ports replaced by sources behind 50 ohm and a 50 ohm load), transients of 160 ns (largest step 1.5 ps, reltol 1e-6), the tones by single-bin DFTs over the last 100 ns (nowla_meas.tone). One tone at 5.5 GHz, -45 to -2.5 dBm; two tones at 5.50 and 5.51 GHz, -55 to -12.5 dBm a tone (worse IM3 side, weaker tone). IIP3 fitted: lines of slope 1 and 3 through the points whose gain is within 0.2 dB of the small-signal gain; the free IM3 slope is printed as a check. Tone runs in build/dev/records/rec/tones_END.

| corner | gain (dB) | P1dB in (dBm) | IIP3 fitted (dBm) | fitted over (dBm) | IM3 slope | IIP3 at -35 dBm (dBm) |
|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 16.20 | -7.9 | -8.9 | -50.0 to -32.5 | 3.07 | -9.1 |
| ss_cold (1.08 V, -40 C) | 16.32 | -16.9 | -10.9 | -50.0 to -35.0 | 3.07 | -11.2 |
| ff_hot (1.32 V, 85 C) | 16.46 | -3.4 | -6.3 | -47.5 to -32.5 | 3.07 | -6.5 |
| ss, 85 C, 1.08 V, wcs | 16.21 | -9.9 | -9.0 | -47.5 to -32.5 | 3.07 | -9.2 |
| ff, -40 C, 1.32 V, bcs | 16.29 | -8.3 | -8.5 | -50.0 to -32.5 | 3.07 | -8.7 |

Against the transistors at tt, -35 dBm a tone: the iip3 bench (`signoff run signoff/nowla.toml`, commit 5e14e3c ("Model: the follower's current takes M1's normalised gm curve, and bot..."), folder CLONE/build/signoff/nowla, benches/nowla_bench.py iip3: the code by the DC trim search, then the same tones; the schematic core, as its row sets it):

| | fundamental (dBm) | IM3 (dBm) | IIP3 (dBm) |
|---|---|---|---|
| transistors (iip3 bench, code 26) | -18.68 | -74.11 | -7.29 |
| model (tt parameters) | -18.87 | -70.65 | -9.11 |
| model − transistors | -0.19 | +3.46 | -1.82 |

The model's nonlinearity is M1's gm(v) (a2, a3 from the model bench's DC sweep of the gate bias) and the follower's, which takes the same normalised gm(u) (M4 is M1's width at M1's current); both hold over +-vlin = 0.1 V and go on by their tangents. At tt and -35 dBm its IM3 is -70.7 dBm; with a3 = 0 it is -70.9 dBm and with a2 = 0 -102.1 dBm, so it comes mostly from a2, and it lies 3.5 dB over the transistors'. With M1 alone nonlinear the model's IM3 lay some 32 dB under them (doc/design_notes.md): in the model the follower's term, whose output current swings by a large share of its bias, makes most of the IM3 (a2 and a3 act on M1 and the follower alike in the two runs above). A one-tone sweep ends where the model's run fails, if it does; the table gives the compression reached before it. On transistors, two tones of -25 dBm each compress the output by 1 dB (benches/nowla_bench.py, iip3's notes).

### Calibration over many seeds (model's calibration part)

The calibration part (run_model.fit_cal's k_i, i_off, p from each model run's command.log; k_g from its gm_cal_model_ms; run_model.cal_gm) with the chopped two-pass search of rtl/nowla_cal.sv in numpy: pass A's comparator says 1 when gm(1 + e) > gm0(1 − o), pass B's when gm(1 − e) < gm0(1 + o); pass A keeps a trial bit when it says 0, pass B when it says 1; code = (a + b + 1) >> 1; clip when a pass ends at 0 or 63. gm0 = N/Rref is the calibration part's gm at the replica's need without mismatch: where the two passes of the model bench's own DC trim search (on the extracted core, its dc_trim.log) cross 0 V, as x_c below (the calibrated code + 0.5 for a run without that search). Per seed (numpy default_rng, seed [20261225, corner index], 1000 seeds a corner): o, e and r normal with the fitted means and sigmas, m normal about 0 with its fitted sigma. The core's gm is cal_gm(code, mirror_err = m)·(1 + r); its error is against gm0.

The terms, all from the mismatch bench's runs at the same corner (benches/mismatch_dc.py, the DC trim search on the schematic, one run a seed; `signoff sim signoff/nowla.toml mismatch --corner C [--at temp=T] --samples S`): each seed's cmp_offset_mv (the comparator's offset, bisected in place behind the replica's loads) and its twelve trial records (v(xa) − v(xb) at each trial code). A line through each pass's last 4 trials meets 0 V at x_a0 (pass A) and x_b0 (pass B). The chopped replica error (pair ΔVT and load mismatch) is e = −s·(x_a0 − x_b0)/2 and the comparator's o = −s·Vos/slope, with s = dln(gm)/dcode of the calibration part; the replica's need x_c = (x_a0 + x_b0)/2 spreads with the current that replica and core share (M3, DAC units, Iref: m, 1 + m = I(mean x_c)/I(x_c)); r, the core against N × replica (replica against core ΔVT and ΔL, Iref' against Iref, systematic), is the seed's gm_err_pct against what its final code gives at x_c.

| corner | mismatch runs | seeds | Vos (mV) | slope (mV/code) | o (%) | e (%) | e·ΔV (mV) | m σ (%) | r (%) | x_c (code) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | build/dev/records/mismatch_tt | 40 | -0.73 ± 1.37 | 1.50 | +0.40 ± 0.79 | -0.39 ± 4.18 | -0.45 ± 5.31 | 11.42 | -0.47 ± 1.46 | 25.9 ± 8.6 |
| ss_cold (1.08 V, -40 C) | build/mismatch_200 | 200 | -0.58 ± 1.04 | 1.21 | +0.40 ± 0.72 | +0.22 ± 4.87 | +0.23 ± 5.13 | 12.55 | -0.88 ± 1.48 | 26.2 ± 9.3 |
| ff_hot (1.32 V, 85 C) | build/dev/records/mismatch_ff_hot | 40 | -0.86 ± 2.24 | 1.12 | +0.54 ± 1.39 | -0.42 ± 4.36 | -0.58 ± 6.44 | 9.48 | +1.61 ± 1.19 | 36.1 ± 8.0 |
| ss, 85 C, 1.08 V, wcs | build/range_ends/ss_cold | 40 | -0.81 ± 1.23 | 0.91 | +0.56 ± 0.87 | -0.43 ± 4.93 | -0.49 ± 6.26 | 8.88 | +1.95 ± 1.16 | 43.4 ± 8.4 |
| ff, -40 C, 1.32 V, bcs | build/range_ends/ff_hot | 40 | -0.80 ± 1.59 | 1.61 | +0.45 ± 0.92 | -0.41 ± 4.34 | -0.47 ± 5.40 | 13.01 | -2.22 ± 1.68 | 21.8 ± 9.1 |

The mismatch runs: tt (1.2 V, 27 C): `signoff sim signoff/nowla.toml mismatch --corner tt --samples 40 --out build/dev/records/mismatch_tt`; ss_cold (1.08 V, -40 C): `signoff sim signoff/nowla.toml mismatch --corner ss_cold --samples 200 --out build/mismatch_200`; ff_hot (1.32 V, 85 C): `signoff sim signoff/nowla.toml mismatch --corner ff_hot --samples 40 --out build/dev/records/mismatch_ff_hot`; ss, 85 C, 1.08 V, wcs: `signoff sim signoff/nowla.toml mismatch --corner ss_cold --at temp=85 --samples 40 --out build/range_ends/ss_cold`; ff, -40 C, 1.32 V, bcs: `signoff sim signoff/nowla.toml mismatch --corner ff_hot --at temp=-40 --samples 40 --out build/range_ends/ff_hot` (ss_cold's as `make mismatch-200` makes it, the range ends' as `make range-ends` does, when their folders are the defaults).

(mean ± sigma over the seeds.) The architecture's budget at ss_cold (Nowla architecture, section Budgets: calibration error of the core gm): pair ΔVT e σ 3.4 % (3.4 mV over 100 mV), comparator offset and RL mismatch o σ ≤ 1.5 %. Here the load mismatch falls into e: its offset in v(xa) − v(xb) moves the two passes' zero crossings apart as the pair's ΔVT does, and the bench's offset bisection sees the comparator alone.

Cross-check of the shared current's spread by a block bench: `signoff sim signoff/nowla.toml bias_dc --corner ss_cold --samples 40 -j 2 --out build/dev/records/bias_ss_cold` (benches/bias/dc.sp: the references, the DAC and a diode standing in for M3) gives code_need 29.3 without mismatch and 28.3 ± 6.6 codes over 40 samples, the DAC unit 0.786 µA ± 6.71 %; the mismatch bench's x_c at ss_cold spreads by 9.3 codes.

| corner | source | seeds | gm error mean ± σ (%) | worst (%) | within 8 % | clipped passes | final code 0 or 63 | final codes |
|---|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | model | 1000 | -0.54 ± 1.54 | -5.51 | 1000 | 4 | 0 | 7 to 61 |
| tt (1.2 V, 27 C) | transistors (build/dev/records/mismatch_tt) | 40 | -0.63 ± 1.53 | -4.09 | 40 | 0 | 0 | 8 to 46 |
| ss_cold (1.08 V, -40 C) | model | 1000 | -0.83 ± 1.67 | -8.64 | 999 | 24 | 2 | 6 to 63 |
| ss_cold (1.08 V, -40 C) | transistors (build/mismatch_200) | 200 | -1.07 ± 1.51 | -4.97 | 200 | 2 | 0 | 3 to 52 |
| ff_hot (1.32 V, 85 C) | model | 1000 | +1.61 ± 1.32 | +5.88 | 1000 | 42 | 3 | 17 to 63 |
| ff_hot (1.32 V, 85 C) | transistors (build/dev/records/mismatch_ff_hot) | 40 | +1.44 ± 1.14 | +3.39 | 40 | 0 | 0 | 16 to 53 |
| ss, 85 C, 1.08 V, wcs | model | 1000 | +1.79 ± 1.51 | -7.87 | 1000 | 154 | 19 | 25 to 63 |
| ss, 85 C, 1.08 V, wcs | transistors (build/range_ends/ss_cold) | 40 | +1.72 ± 1.15 | +4.13 | 40 | 5 | 0 | 26 to 59 |
| ff, -40 C, 1.32 V, bcs | model | 1000 | -2.21 ± 1.83 | -8.10 | 999 | 14 | 3 | 0 to 63 |
| ff, -40 C, 1.32 V, bcs | transistors (build/range_ends/ff_hot) | 40 | -2.39 ± 1.72 | -7.02 | 40 | 1 | 0 | 4 to 43 |

Side by side at ss_cold (the row gm_mismatch's corner):

| | seeds | mean (%) | σ (%) | worst (%) | within 8 % | clipped passes |
|---|---|---|---|---|---|---|
| model, calibration part | 1000 | -0.83 | 1.67 | -8.64 | 999 of 1000 | 24 |
| transistors, seeds 1 to 40 of the runs used | 40 | -0.81 | 1.76 | -4.97 | 40 of 40 | 0 |
| transistors, every seed of the runs used | 200 | -1.07 | 1.51 | -4.97 | 200 of 200 | 2 |
| transistors, doc/mismatch.md, 40 seeds (as recorded there) | 40 | -0.81 | 1.76 | -4.97 | 40 of 40 | 0 |
| transistors, doc/mismatch_200.md, 200 seeds (as recorded there) | 200 | -1.07 | 1.51 | -4.97 | 199 of 200 | 2 |

At ss_cold 7 of the model's 1000 seeds lie beyond ±5 %, 4 of them with a clipped pass or a final code at 0 or 63: there the normal draws of the shared current error m carry the need to the DAC's ends. The transistors' 200 seeds here: 2 clipped passes, 0 final codes at 0 or 63.

![model records](model_records.png) Left: the model's output power, two-tone fundamental and IM3 against input power at tt, with the fitted slope-1 and slope-3 lines. Right: gm error after calibration at ss_cold, the model's calibration part against the transistors' DC trim search.
<!-- records end -->
