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
| M1 | I(m→s) = id0 + gm·(v + a2·v²/2 + a3·v³/3) − gmb·(V(s) − vs0) + gds1·(V(m,s) − (vm0 − vs0)), so dI/dv = gm·(1 + a2·v + a3·v²) |
| M2 (cascode) | I(d→m) = id0 + gm2·(V(vdd,m) − (vdd0 − vm0)) + gds2·(V(d,m) − (vd0 − vm0)) |
| gate | Cin g–gx; Rbias gx to the bias voltage vg0; cg gx–vss; rg gx–gi; Cgs gi–s; Cgd gi–m |
| nodes | cs s–vss; cm m–vss; rd and cd d–vdd |
| follower | I(vdd→fs) = gm4·(V(d,fs) − vgs40); I(fs→vss) = gfs·(V(fs) − vfs0); Cgs4 d–fs; cfs fs–vss; Cout fs–rfout |

All terms are continuous-time (ddt only): no cross, timer, transition, idtmod or absdelay.

## Where each parameter comes from (benches/model/run_model.py)

1. The logic's search on transistors (`nowla_bench.calibrate`); the code is held.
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
(mirror_err, V_os) are inputs: they are not yet fitted from mismatch runs in this bench.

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
- The nonlinearity of gmb, the cascode, the follower and the capacitances: only M1's
  gm(v) is nonlinear (a2, a3 from a DC sweep, so no frequency dependence of the distortion).
- Non-quasi-static effects except what the fit absorbs into rg, cm and gm2: the fitted RF gm
  is some 10 % below the DC gm at tt, which the Y fit trades against Cin and Cgs; Cin itself
  is weakly determined by Y at these frequencies (it varies between corners in the fit).
- The bias network's own dynamics (mirror, DAC, replica): vb is an AC ground.
- The calibration part predicts gm from the code; it does not run the search (the logic on
  transistors does), and its mismatch terms are inputs, not fitted.
