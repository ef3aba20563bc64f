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

RESULTS_TABLE

## Port contract

- Supply 1.08 to 1.32 V; temperature -40 to 85 C.
- rst_n (of nowla_cal) stays low until at least 2 us after vdd has reached 1.08 V: the
  reference takes up to that long to start (startup row); a search run earlier freezes a
  code for a reference that has not settled. The benches release it at exactly that minimum.
  A new calibration while powered needs rst_n low for at least 1 us (Iref' and the bias
  settle within 0.9 us after cal_en rises).
- clk: 40 MHz from the SoC, full swing. done = 1 about 27 clocks after rst_n rises; clip = 1
  says a pass ended at code 0 or 63 (the trim range was not enough).
- rfin, rfout: 50 ohm, AC coupled inside. Lg, Ls, Ld are the user's coils (3.3, 0.4 and
  3.3 nH with Q = 10 in every bench).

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
