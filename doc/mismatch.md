# Calibration under mismatch at ss_cold

Row gm_mismatch (the specification: at 1.08 V, slow corner, -40 C, with mismatch, the core's
gm ends within 8 % of N/Rref in at least 38 of 40 seeds). Bench: `mismatch`
(benches/nowla_bench.py mismatch): the whole IP on the schematic, powered up from 0 V, the
logic (rtl/nowla_cal.sv through d_cosim) calibrating on the sample's transistors with the real
comparator, chop switches and DAC; then the core's gm from a 100 MHz probe tone, against
N/Rref with Rref from a copy in the same sample (its own draw, which adds to the error).

Result of the clean-clone CI run (`.ci/run`, 2026-12-24, schematic, fixed seeds 1..40, the
same netlists as this commit): **40 of 40 seeds within 8 %** (row met), errors from
-3.80 to +2.60 %, as the bench printed them per seed:

| seed | code | code_a | code_b | clip | gm error (%) |
|---|---|---|---|---|---|
| 1 | 39 | 39 | 38 | 0 | -1.93 |
| 2 | 20 | 33 | 6 | 0 | -0.69 |
| 3 | 48 | 47 | 48 | 0 | -0.12 |
| 4 | 39 | 51 | 27 | 0 | -1.16 |
| 5 | 33 | 39 | 26 | 0 | -2.04 |
| 6 | 38 | 39 | 36 | 0 | +0.92 |
| 7 | 21 | 16 | 26 | 0 | +1.50 |
| 8 | 45 | 46 | 43 | 0 | +1.34 |
| 9 | 21 | 21 | 21 | 0 | -1.15 |
| 10 | 62 | 63 | 61 | 1 | -0.84 |
| 11 | 30 | 12 | 47 | 0 | -0.45 |
| 12 | 41 | 35 | 47 | 0 | +0.24 |
| 13 | 32 | 20 | 44 | 0 | +0.89 |
| 14 | 43 | 42 | 43 | 0 | +0.53 |
| 15 | 27 | 24 | 29 | 0 | -0.85 |
| 16 | 40 | 34 | 46 | 0 | -0.69 |
| 17 | 26 | 25 | 27 | 0 | -2.79 |
| 18 | 28 | 33 | 22 | 0 | +2.60 |
| 19 | 37 | 41 | 32 | 0 | -0.44 |
| 20 | 39 | 47 | 31 | 0 | -0.74 |
| 21 | 33 | 36 | 30 | 0 | -1.23 |
| 22 | 42 | 21 | 63 | 1 | +1.60 |
| 23 | 17 | 13 | 21 | 0 | -0.45 |
| 24 | 37 | 30 | 43 | 0 | +2.00 |
| 25 | 35 | 33 | 36 | 0 | +0.07 |
| 26 | 31 | 38 | 24 | 0 | -0.22 |
| 27 | 42 | 41 | 43 | 0 | -0.26 |
| 28 | 41 | 30 | 51 | 0 | -1.18 |
| 29 | 27 | 32 | 22 | 0 | -1.74 |
| 30 | 27 | 28 | 25 | 0 | +0.16 |
| 31 | 24 | 30 | 18 | 0 | -3.80 |
| 32 | 28 | 30 | 25 | 0 | +1.01 |
| 33 | 43 | 44 | 42 | 0 | -3.00 |
| 34 | 22 | 24 | 20 | 0 | +0.81 |
| 35 | 36 | 38 | 34 | 0 | -1.71 |
| 36 | 33 | 27 | 38 | 0 | +0.52 |
| 37 | 23 | 21 | 25 | 0 | -0.35 |
| 38 | 17 | 27 | 6 | 0 | +1.48 |
| 39 | 28 | 16 | 39 | 0 | +0.13 |
| 40 | 30 | 29 | 31 | 0 | -2.01 |

![gm error over the 40 seeds, ss_cold, schematic](mismatch.png)

Reading: the needed code spreads from about 17 to 62 at ss_cold (the reference's mismatch,
sigma(Iu) near 5.4 % at tt). Two seeds had a pass clip (10: pass A at 63 with the need just
inside the range; 22: pass B at 63), and both still landed within 1.6 %. The passes split by
up to 42 codes (seed 22), offset and pair mismatch of about 20 % of the current in opposite
signs in the two passes, which the averaging took out. The high end of the range at
ss_cold is the margin to watch: ss at 85 C and 1.08 V needs code 49 without mismatch
(doc/crossings.md).

A first run of this bench, started from an operating point with rst_n released after 100 ns,
read gm 4 to 11 % high in every seed: pass A ran before the bias had settled (its codes sat
at 32 and 48). The bench now powers up as the others do (doc/design_notes.md).
