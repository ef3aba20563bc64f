# Calibration under mismatch at ss_cold

Row gm_mismatch (the specification: at 1.08 V, slow corner, -40 C, with mismatch, the core's
gm ends within 8 % of N/Rref in at least 38 of 40 seeds). Bench: `mismatch`
(benches/nowla_bench.py mismatch): the whole IP on the schematic, powered up from 0 V, the
logic (rtl/nowla_cal.sv through d_cosim) calibrating on the sample's transistors with the real
comparator, chop switches and DAC; then the core's gm from a 100 MHz probe tone, against
N/Rref with Rref from a copy in the same sample (its own draw, which adds to the error).

Result of the full `signoff run signoff/nowla.toml` of 2026-12-24 (schematic, fixed seeds
1..40): **40 of 40 seeds within 8 %** (row met, mean of the 0/1 figure 1.0).

Per-seed figures, as the bench printed them: the first 21 seeds were read from that run's
folder while it ran; the folder was emptied by a later run before the other 19 were read, so
they are not listed here (every run prints them again in
build/signoff/nowla/spec/mismatch/ss_cold_sample_N/command.log).

| seed | code | code_a | code_b | clip | gm error (%) |
|---|---|---|---|---|---|
| 1 | 39 | 39 | 38 | 0 | -2.03 |
| 2 | 20 | 33 | 6 | 0 | -0.75 |
| 3 | 48 | 47 | 48 | 0 | -0.22 |
| 4 | 39 | 51 | 27 | 0 | -1.24 |
| 5 | 33 | 39 | 26 | 0 | -2.16 |
| 6 | 38 | 39 | 36 | 0 | +0.85 |
| 7 | 21 | 16 | 26 | 0 | +1.43 |
| 8 | 45 | 46 | 43 | 0 | +1.20 |
| 9 | 21 | 21 | 21 | 0 | -1.23 |
| 10 | 62 | 63 | 61 | 1 | -0.92 |
| 11 | 30 | 12 | 47 | 0 | -0.56 |
| 12 | 41 | 35 | 47 | 0 | +0.13 |
| 13 | 32 | 20 | 44 | 0 | +0.85 |
| 14 | 43 | 42 | 43 | 0 | +0.41 |
| 15 | 27 | 24 | 29 | 0 | -0.93 |
| 16 | 40 | 34 | 46 | 0 | -0.73 |
| 17 | 26 | 25 | 27 | 0 | -2.88 |
| 18 | 28 | 33 | 22 | 0 | +2.51 |
| 19 | 37 | 41 | 32 | 0 | -0.54 |
| 20 | 39 | 47 | 31 | 0 | -0.82 |
| 21 | 33 | 36 | 30 | 0 | -1.34 |

Reading: the errors of these 21 seeds lie within -2.9 .. +2.5 %. The needed code spreads from
about 20 to 62 at ss_cold (the reference's mismatch, sigma(Iu) near 5.4 % at tt); seed 10's
pass A clipped at 63 (clip = 1) with its need just inside the range, so its gm still landed
within 1 %. The passes split by up to 36 codes (seed 11: offset and pair mismatch of about
18 % of the current, in opposite signs in the two passes), and the averaging took it out.
A margin for the high end of the range at ss_cold (M3 sized for a lower code) is open work.

A first run of this bench, started from an operating point with rst_n released after 100 ns,
read gm 4 to 11 % high in every seed: pass A ran before the bias had settled (its codes sat
at 32 and 48). The bench now powers up as the others do (doc/design_notes.md).
