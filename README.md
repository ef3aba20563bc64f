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
are lumped models with Q = 10, outside the drawn core.

```
                       coils: lumped L + series R, Q = 10 at 5.5 GHz, outside the core
  rfin --Lg--> g -Cin-+--> M1 --> M2 --> d --Ld-- vdd          d --> M4 --> Cout --> rfout (50 ohm)
                      |    |   (gate vdd) '--RD-- vdd                |
                    Rbias  s --Ls-- vss                              M5 (gate vb)
                      |
  nowla_iref (constant-gm, rppd) -pb,nb-> nowla_dac -Idac-> vb (M3 diode, Cvb) -------------+
                      ^ code[5:0]                                                           | vb = centre tap
  nowla_cal (SV) -----' chop, cal_en, strobe, clip <- cmp - nowla_comparator <- xa, xb <- MA/MB replica
                                                                                            ^ ga, gb = vb -/+ dV/2
                                        nowla_gmref: Iref (always on) through Rref, centre at vb;
                                        Iref' sunk at xa (xb when chopped) while cal_en = 1
```

## Results

Every figure below comes from one full `signoff run signoff/nowla.toml` on this machine
(2026-12-24, 27.5 min wall, 160 min CPU on 8 cores) on the **schematic** netlists with the kit's
junction areas and estimated wire loads: the core is **not drawn yet**, so none of these is an
extracted-layout figure (signoff/pending). Worst of the three corners (tt; ss_cold: ss,
1.08 V, -40 C; ff_hot: ff, 1.32 V, 85 C) unless a corner is named.

| row | limit | result (schematic) | where / range |
|---|---|---|---|
| S21 at 5.5 GHz, after calibration | >= 10 dB | 16.79 dB | ff_hot (16.79 .. 17.06) |
| NF at 5.5 GHz (.noise, T0 = 290 K) | <= 5 dB | 2.26 dB | ff_hot (1.69 .. 2.26) |
| largest S11, 5.3 to 5.7 GHz | <= -7 dB | -12.42 dB | ss_cold |
| least Rollett K, 1 to 15 GHz | > 1 | 19.0 | ff_hot |
| clocks from reset release to the final code | <= 64 | 27 | ff_hot (26 .. 27) |
| replica gm error, \|gm*R - 1\| | <= 5 % | 1.08 % | tt (codes 24, 36, 18 at tt, ss_cold, ff_hot) |
| gm within 8 % after calibration, 40 mismatch seeds | >= 38 of 40 | 40 of 40 | ss_cold |
| supply power after calibration | <= 25 mW | 12.28 mW | tt |
| whole circuit: power-up, calibration by the logic, 5.5 GHz tone (function_tt) | >= 10 dB | 16.74 dB | tt |
| the same at every corner (function) | >= 10 dB | 16.65 dB | ff_hot (16.65 .. 16.91) |
| reference start-up, 2 us after a 1 us ramp | 95 .. 105 % | 100.0 % | all corners |
| model S21 against the transistors | <= 0.5 dB | 0.17 dB | ff_hot (0.15 .. 0.17) |
| model S21 with gm -8 % / +8 %, the lower | >= 10 dB | 16.60 dB | ff_hot |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | Icarus |
| flow: routing violations / slack slow / slack fast (5 % derate) | 0 / >= 0 / >= 0 | 0 / 0.327 ns / 0.080 ns | OpenROAD, ihp-sg13g2 |
| stretch: two-tone IIP3 | >= -12 dBm | -8.95 dBm | tt |

The project's own rows (same run): comparator decides +-1 mV correctly at common modes 0.7
to 1.05 V at every corner; comparator input noise 328 uV at most (an estimate from .noise,
ss_cold); V(vb) moves by at most 85 uV 100 ns after cal_en falls (ff_hot; limit 110 uV, 0.1
LSB); bias and calibration blocks draw 0.846 mW after calibration at tt (limit 1 mW); the
held code's static state equals the end of the calibration run within 2 uV (a first run
printed this figure in mV without the `as_printed` key and the row failed on its units; it is
set now). The three planted faults (tests/faults/) were each caught.

![S-parameters and Rollett K after calibration, schematic](doc/sparams.png)

## Port contract

- Supply 1.08 to 1.32 V; temperature -40 to 85 C.
- rst_n (of nowla_cal) stays low until at least 2 us after vdd has reached 1.08 V: the
  reference takes up to that long to start (startup row); a search run earlier freezes a
  code for a reference that has not settled. The benches release it at exactly that minimum.
  A new calibration while powered needs rst_n low for at least 1 us (Iref' and the bias
  settle within 0.9 us after cal_en rises).
- clk: 40 MHz from the SoC, full swing. done = 1 about 27 clocks after rst_n rises; clip = 1
  says a pass ended at code 0 or 63 (the trim range was not enough).
- rfin, rfout: 50 ohm, AC coupled inside. Lg, Ls, Ld are the user's coils (2.7, 0.4 and
  2.7 nH with Q = 10 in every bench).

## Running it

The sign-off tool `signoff` is needed (on PATH), with ngspice, Icarus Verilog and the IHP
SG13G2 kit under $PDK_ROOT. Only the last line `SIGNOFF PASS` of `signoff run` is a
sign-off; `SIGNOFF OPEN` means that every failure stands on the pending list
(signoff/pending), which is printed by CI.

Two commands do all the set-up on a fresh machine:

    make whole      # the main job: builds the logic and the Python env, then the whole circuit
                    # at typical (power-up, calibration by the logic, a 5.5 GHz tone): prints
                    # the code and the gain
    make check      # the tests: unit tests (pytest), then `signoff run` on each configuration

`.ci/run` installs what these use and runs `make check`.

Other targets (not CI rows; their results are recorded in doc/): `make sizing` (the
inversion-coefficient tables, doc/sizing.md), `make crossings`, `make cal-offset`, `make flow`.

## Layout of the repository

- cells/: one block a file, hand-written SPICE (nowla_dac.spice is typed out by
  tools/gen_dac.py and says so). nowla_top.spice is the whole IP for the benches.
- rtl/nowla_cal.sv: the calibration search; rtl/nowla_cal_cosim.sv: its d_cosim wrapper.
- benches/: ngspice decks and the command benches (benches/nowla_bench.py) that calibrate on
  transistors and then measure with the code held; benches/logic (Icarus), flow/ (OpenROAD).
- meas/nowla_meas: the measurement code (numpy, scikit-rf), tested in tests/.
- signoff/: the configuration (nowla.toml), the locked limits (nowla.limits.toml) and the
  pending list.
- doc/: design review, design notes, sizing.
