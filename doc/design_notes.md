# Design notes: failures met, with their cause and fix

Each entry names the run that showed it (schematic simulations unless said otherwise).

## Replica pair slope read 8 % below the core's gm (nowla_replica)
- Seen: a DC bench of the replica beside the cascode at tt (build runs, ideal gate sources
  at vb -/+ 62.5 mV): 10 x (IB - IA)/dV = 35.7 mS against the core's 38.9 mS.
- Cause: the drain-cut switches (transmission gates in series between each cascode and its
  load) dropped 0.46 V at the high-current side's 0.7 mA; that side's cascode went into triode
  and pulled its M1 copy's VDS down, so IB was low.
- Fix: no series switch. The cascode gates are the cut: a CMOS driver puts them at vdd (as the
  core's M2) while cal_en = 1 and at vss after. Now 38.6 mS against 38.9 mS (-0.75 %, of which
  +0.6 % is the curvature of ID(VGS) over dV = 125 mV).

## Replica source resistor (design review case: replica source resistors lower the slope)
- Seen in the plan, not simulated: one source resistor per replica device degenerates the
  pair's difference current by 1/(1 + gm*Rs), 5.5 % for 11 ohm at 5 mS.
- Fix: MA and MB share one source resistor of N*R(Ls)/2 = 6.9 ohm (rsil; later four rppd, 7.8 ohm:
  "The calibrated gm followed the passives' corner and temperature through Rs"), which copies Ls's DC
  drop without degenerating the difference. Simulated at tt: source node 6.9 mV against the
  core's 6.2 mV (the 0.7 mV difference moves gm by about 0.6 %; the resistor's heads were left
  as they are).

## Calibration ended one code low: comparator kickback that flips with chop
- Seen: the whole bench at tt (schematic, first comparator and replica): at code 28 the
  replica's difference was -0.7 to -1.3 mV in pass A and +1.0 to +1.6 mV in pass B (both: gm
  below target), yet both decisions said "above"; the final gm was 1.4 % low.
- Cause: the StrongARM's kickback onto xa/xb (up to 5 mV differential behind 400 ohm) with
  unequal loads on the two nodes (Iref''s branch hangs on xa in pass A and on xb in pass B), so
  the error flips with chop as the input does: the same sign in gm terms, not cancelled.
  A first comparator also favoured its last decision through the SR latch's unequal loads.
- Fix: 1 pF on each replica drain (to vdd, as RL; RL*C = 0.4 ns); buffers between the latch
  and the SR latch. The cal bench then read -0.5 % at tt.

## Reference mismatch spread the needed code over 0..63
- Seen: the mismatch bench at tt, 40 seeds, first bias blocks: 14 of 40 clipped at 0 or 63.
- Cause: the constant-gm reference's gm device was 0.72 um x 0.13 um (sigma VT near 13 mV)
  with 0.1 V on its resistor: sigma(Iu) near 18 %; the error current of the Rref string into
  vb had sigma near 12 uA (of 74 uA in M3), mostly from a small nb diode.
- Fix: K = 64 (0.2 V on the resistor), larger mirror diodes and cascode-bias stacks as repeated
  instances; the DAC base lowered from 64 to 48 units with M3 resized (2.55 um) so that the
  needed code sits near 25 at tt. 20 seeds at tt: sigma(Iu) 5.4 %, sigma(error current) 0.55 %
  of Iref (benches/bias/dc.sp).

## vb jumps at the end of the calibration
- Seen: the cal bench's check of the held state against the end of the calibration failed at
  tt and ff_hot by 2.6 and 4.8 mV; a longer run showed vb rising 100 mV when cal_en falls and
  settling with a 100 ns time constant (within 0.5 mV after 800 ns).
- Cause (first analysis): Iref''s mirror devices lose their current when its switches open,
  their drains collapse and the charge couples into the shared nb line; the always-on sink's
  current dips and the Rref string pushes the difference into vb.
- Fix: Iref''s mirror gates moved to their own line (nbx), joined to nb by a transmission gate
  only while cal_en = 1 and opened one kit delay cell before the drain switches, so the
  turn-off charge lands on nbx; a 1 uA keeper holds nbx near nb while off; Iref''s cascodes on
  their own bias (ncsx); 10 pF on ncs and pcs. benches/bias/edge.sp (whole IP, schematic):
  V(vb) 100 ns after cal_en falls moves by -21 uV at tt, -0.5 uV at ss_cold, -110 uV at ff_hot
  (was +54, +49, +61 mV). The opposite edge (a new calibration) still takes 0.7 to 0.9 us to
  settle, which the port contract covers (rst_n low for at least 1 us before a new search).

## Decoupling on the cascode-bias lines stalled the power-up
- Seen: `signoff run` after the change above: the cal bench at tt ended at code 63 with gm
  23 % high, the mismatch seeds clipped at 0 and 63 in both passes, and at ss_cold the held
  state's V(vb) differed from the calibration's by 0.6 V. A probe of the calibration run at
  tt showed V(vb) near 0.04 V 2 us into the run and still rising slowly when the search began.
- Cause: 10 pF on each of ncs and pcs (added against the replica's turn-off kick), charged
  through the bias stacks' few uA: the PMOS source of the Rref string came up microseconds
  after its NMOS sink, which held vb near ground. The startup row (the reference's own
  current) did not see it, nor did block benches that start from an operating point.
- Fix: the two capacitors removed. The cal bench then gave codes 24, 36 and 18 at tt, ss_cold
  and ff_hot, the held state within 2 uV of the calibration's end, and gm errors of -1.1,
  -0.7 and -0.6 %.

## The mismatch bench read every seed 4 to 11 % high
- Seen: the first full run at ss_cold, 40 seeds: 25 of 40 within 8 %, all errors positive;
  pass A's codes sat at 32 or 48 in most seeds. The same bench with no mismatch read +7 %
  where the cal bench read -0.7 %.
- Cause: the bench started from an operating point and released rst_n after 100 ns; the
  operating point is taken with the logic's outputs undefined, and pass A ran while the bias
  was still settling.
- Fix: the bench powers up from 0 V and releases rst_n 2 us after vdd reaches 1.08 V, as the
  port contract asks, and probes the gm 800 ns after done. No mismatch: -0.5 %; 40 seeds: 40
  of 40 within 8 %.

## The input match and the gain peaked at 5.0 GHz
- Seen: the S-parameter plot of the rf bench (schematic, all corners): S21's peak and S11's
  dip near 5.0 GHz; S11 over 5.3-5.7 GHz was -12.4 dB at worst.
- Cause: the plan's 3.3 nH for Lg and Ld counted Cgs alone; Cin's plates, Cgd's Miller term
  and the estimated wire loads add to the gate and drain capacitance.
- Fix: Lg and Ld 2.7 nH. rf bench: S11 -16.2 dB at worst, NF 1.55 to 2.10 dB, S21 16.8 dB.

## IIP3 missed its stretch row at 19 dB of gain
- Seen: the iip3 bench at tt (schematic, RD 320 ohm, S21 19.3 dB): -13.0 dBm against -12 dBm;
  a first run at -25 dBm per tone also compressed the output by 1 dB, so it was not small-signal.
- Cause: the gain was 4 dB above the plan's 15 dB; the follower's output swing sets the
  third-order products, so the input-referred intercept fell with the extra gain.
- Fix: RD 210 ohm (S21 near 16.8 dB after calibration) and the bench's tones at -35 dBm:
  -8.9 dBm at tt (-8.4 dBm with the coils at 2.7 nH, clean-clone CI run).

## The reference started into dead states (nowla_iref, block benches)
- Seen: benches/startup.sp (supply ramp with every node at 0 V), first cuts of the reference:
  two runs ended with no current.
- Cause: one cascode-bias branch waited for current from another that waited for it; a
  start-up sense node floated high with no current, so the start-up branch never fired.
- Fix: the bias branches fed independently of each other, the sense node pulled to a defined
  level when no current flows. Start-up now 100 % at all three corners (row startup).

## Iref''s switch at the replica drain was weak at ss_cold (nowla_gmref)
- Seen: benches/bias/dc.sp at ss_cold, first cut: 0.56 V across a PMOS switch at xa.
- Cause: a switch at xa (near vdd - 0.3 V) has little gate drive at 1.08 V and -40 C.
- Fix: NMOS switches between Iref''s mirror devices and one cascode per side, where the node
  sits near 0.25 V; the always-on sink carries an equal switch so both see the same drop.

## Open: comparator offset at ff_hot, dV with mismatch at ss_cold
- benches/comparator/offset.sp, 20 seeds: sigma(offset) 2.1 mV at ff_hot with the inputs at
  vdd - 0.2 V, against the plan's 2 mV (1.2 to 1.9 mV elsewhere). Cause: the latch's NMOS
  mismatch is divided by an integration gain that falls at the fast, hot corner and near vdd.
  Not fixed: a larger latch NMOS or a double-tail latch are the candidates (signoff/pending).
- benches/bias/dc.sp, 20 seeds at ss_cold: dV below the plan's 100 mV in 7 of 20 (least
  93 mV; 104.9 mV without mismatch). Raising Iref by 8 % costs about 0.05 mW of the bias
  budget. Not fixed; the gm_mismatch row is met with it (40 of 40) (signoff/pending).

## The kit's PCells did not load in KLayout's Python module (layout/core_kit.py)
- Seen: `make layout` with $PYTHON_EXE: "No module named 'cni'", then
  "pypreprocessor.pypreprocessor" when importing the kit's SG13_dev library.
- Cause: the library needs the kit's klayout/python folder and its
  python/pycell4klayout-api/source/python folder on sys.path, not the bare pypreprocessor folder.
- Fix: layout/core_kit.py puts both on sys.path before loading the library.

## The bare input row broke LU.b (layout/core_input.py)
- Seen: the kit's DRC (`signoff run signoff/nowla_core.toml`), first cut of the input row:
  28 LU.b errors, one per device.
- Cause: no substrate tie (ptap) within 20 um of the row's N+ areas.
- Fix: a 1 um ptap1 strip 3 um below and one 4.5 um above the row; DRC clean. The project's
  own measure (benches/layout_rules.py) gives 3.25 um at most on that layout.

## The DAC array: one well, tap strips and their crossings (layout/nowla_dac.py)
- Seen: the kit's DRC on the DAC array alone (a scratch configuration), first cut: 176 LU.a
  and 162 NW.b1 errors; after adding taps, CntB, Act.b, Cnt.g1 and M1.c1 where tap strips
  crossed; NBL.b where vertical and horizontal strips came 1 um apart; M1.d at the 0.5 um
  cascode's contact pads.
- Cause: each kit PMOS draws its own n-well, and there were no ties; strips that overlapped at
  corners; the nBuLay notch under 1.5 um between close strips; pads under 0.09 um2.
- Fix: one n-well over the array and cascodes with 1 um n-tap strips (two inside the array,
  so no P+ lies over 20 um from a tie); vertical strips between the horizontal ones, which
  moved 0.7 um outward; the small cascode's Metal1 pads grown by 0.15 um. DRC clean; not
  wired yet.

## A calibrating bench hung when the logic's image was not found
- Seen: tests/test_cosim_path.py, a deck naming the .vvp by an absolute path with capitals
  (design review L6): ngspice printed "mismatched XSPICE/co-simulator input counts: 3/0" and
  then, in one run of three, never finished (the bench's 20-minute time-out would follow).
- Cause: ngspice lowercases d_cosim's sim_args, so the image is not found; the co-simulator
  loads with no ports, and the run may stall. ngspice also inherited the terminal's stdin.
- Fix: benches/nowla_bench.py copies the image into the run folder and names it relative to
  it (lowercase), reads ngspice's output as it comes and ends the run at once on that warning
  with a clear message, and gives ngspice no stdin; benches/post_tone.py fails the whole
  bench on the same warning; benches/nowla_logic.inc, which the plain decks include, names
  the image relative to the run folder that signoff gives a deck (later by $ROOT: see "The
  whole bench loaded no logic when signoff sim wrote elsewhere"). From a clone in a folder
  named Nowla_Cap (2026-12-24), `signoff sim signoff/nowla.toml BENCH --corner tt` of whole,
  power and cal gave 16.72 dB, 12.31 mW and 1.04 %, as from the lowercase path.

## The trim need moves with the supply: the cause (design review L1; not fixed yet)
- Seen: `make crossings` and the range-end mismatch runs: the needed code moves 17 to 24 codes
  between 1.08 and 1.32 V. A held-code DC run at tt, 27 C (schematic, no mismatch; the cal
  bench's held deck at codes 8, 24, 40, 56, the core's gm from the 100 MHz probe, a scratch
  script outside the repository) gave:

  | vdd | code | V(vb) (V) | gm core (mS) |
  |---|---|---|---|
  | 1.08 | 8 / 24 / 40 / 56 | 0.6185 / 0.6436 / 0.6654 / 0.6848 | 32.5 / 37.2 / 41.3 / 44.7 |
  | 1.32 | 8 / 24 / 40 / 56 | 0.6226 / 0.6479 / 0.6699 / 0.6895 | 36.2 / 41.4 / 45.9 / 49.9 |

  Against the target N/Rref = 39.97 mS (Rref 250.2 ohm, cal bench at tt) the need is code
  34.8 (V(vb) 0.658 V) at 1.08 V and code 19.7 (V(vb) 0.641 V) at 1.32 V: 15 codes.
- Cause: at a given V(vb) the core's (and the replica's) gm rises by about 11 % from 1.08 to
  1.32 V, because M1's drain sits at vdd - VGS2 (the cascode's gate is at vdd), so its VDS
  grows by the supply step and drain-induced barrier lowering and channel-length modulation
  at L = 0.13 um raise its current; M3, a diode at VDS = VGS, does not follow. That accounts
  for about 18 codes; the DAC's current at a given code rises slightly with the supply
  (V(vb) +4.3 mV, about 3 codes the other way). The candidate named in the review is
  confirmed as the main term.
- Fix: not made yet. A cascode gate that does not follow the supply (for example vb plus a
  reference current's drop across an rppd, so that M1's VDS stays constant), or an M3 drain
  held at M1's VDS, each needs its headroom checked at ss, 1.08 V first: the obvious stacks
  (a diode above M3, a follower that restores vb) need about 1.1 to 1.4 V there
  (signoff/pending: trim_range_ends).

## A mismatch seed timed out at the range end (make range-ends, trial of 2 seeds)
- Seen: `signoff sim signoff/nowla.toml mismatch --corner ss_cold --at temp=85 --samples 2`
  (schematic), run under `nice -n 10` while a clean-clone CI run used all 8 cores (load
  average 16): both seeds hit the bench's 20-minute time-out with the transient at 2.35 us
  of about 4 us.
- Cause: CPU starvation, not the circuit: the same bench takes about 2.5 CPU-minutes a seed
  (CI's 40 seeds at ss_cold finished in the same period at normal priority).
- Fix: none in the design; `make range-ends` is to be run on an idle machine (its 80 seeds
  are not run yet, signoff/pending: trim_range_ends).

## The supply term of the trim need removed at its cause (L1)
- Seen: the cause above (M1 and the replica at VDS = vdd - VGS2, M3 at VDS = VGS).
  Scratch held-code DC runs (the cal bench's held deck at fixed codes, a script not kept,
  schematic, 2026-12-24; need = code where the core's gm meets N/Rref with each corner's
  Rref) with M2's gate on a net vc:

  | vc | tt 1.08 / 1.32 V | ss, 85 C, 1.08 / 1.32 V | ff, -40 C, 1.32 V | VDS1 at 1.32 V (tt) |
  |---|---|---|---|---|
  | vdd (as built) | 34.8 / 19.7 | 43.3 / 22.6 | 20.1 | 0.59 V |
  | fixed 1.1 V (ideal) | 34.8 / 29.6 | | | 0.41 V |
  | two stacked diodes, 1 um each | 38.5 / 28.8 | 47.9 / 31.0 | 30.1 | 0.43 V |
  | the same, 2 um each | 44.6 / 37.4 | 54.7 / 40.6 | 37.8 | 0.34 V |
  | 1 um stack and M3 cascoded at vc | 24.1 / 19.0 | 30.7 / 20.4 | 21.0 | 0.41 V |

- Cause of what a gate bias alone leaves: below about 1.15 V the stack cannot reach its
  value and vc follows vdd, so at 1.08 V M1's VDS still moves with VGS2 (near triode at ss,
  85 C, where gm is most sensitive to VDS); M3, at VDS = VGS, still does not follow.
- Fix: vc = two stacked VGS (Mka, Mkb, 1 um, fed 8 DAC units by Mik) for M2, the replica's
  cut driver and a new cascode M3c on M3, so M1, the replica and M3 share one VDS. M3
  widened from 2.55 to 2.76 um to centre the need. `make crossings` (schematic,
  2026-12-24): codes 20 to 47 (16 to 49 before), 44 at ss, 85 C, 1.08 V and 21 at ff, -40 C,
  1.32 V. What is left at 85 C between 1.08 and 1.32 V (11 codes at ff, 15 at ss) is the
  clamp at 1.08 V and the DAC's own headroom there. The systematic gm error at the crossings
  is -3.2 to +2.2 % (-2.2 to +1.8 % before): M1 now sits nearer the edge of saturation.
  cal bench at tt: code 25, replica gm error 1.37 %; rf at tt S21 16.35 dB (16.78 before).

## Layout: rule slips met while drawing the core (drawn layout, scratch configurations)
- Via spacing in arrays (V2.b1 to V4.b1): arrays larger than 3 x 3 need 0.29 um, not 0.22.
  Fix: every array at 0.30 um.
- Via enclosure at a strap's end (M2.c1, V2.c1) and under the kit's ptap1 Metal1, which
  stops 0.13 to 0.16 um short of its diffusion (V1.c). Fix: straps end 0.145 um or more past
  the last via; tie strips 0.6 um longer than their block.
- Gaps beside the MIM's TopMetal1 plate (TM1.b): the PCell insets the plate by 0.1 to 0.45 um
  with its size, and a tab reaching 0.1 um in left a sliver. Fix: tabs overlap the plate by
  over 1 um, and keep 0.6 um from the MIM edge (MIM.e).
- The m net split by the replica's Metal2 columns, then shorted to ma and mb by a Via2 array
  placed by bounding box (LVS). Fix: a Metal3 bridge, vias only where they clear the islands.
- gi to s coupling of 32.5 fF with the gate bus on Metal2 under the Metal3 s plate. Fix: the
  bus on Metal1 (11.9 fF).
- M3's 0.92 um fingers (2.76 um, 3 fingers) left Metal1 0.15 um from the vb track (M1.b).
  Fix: M3 and M3c 0.07 um lower.
- Kit loader race: two layout runs at once failed with FileNotFoundError on
  via_stack_code_pre.py in the temporary folder (the kit's PCell loader writes its modules
  there under fixed names). Fix: layout/core_kit.py gives each run its own temporary folder.
- A folded rppd (the DAC's RPC, 144 um): the PCell's l is per stripe; drawn as b = 3,
  l = 34.365 um, which LVS reads as 144 um. Its drawn value is 36.6 kOhm against 37.3 kOhm
  straight (the extracted core simulates the fold).

## The calibration clips at ss, 85 C, 1.08 V with bcs passives (make crossings)
- Seen: `make crossings` (cal bench, schematic, 2026-12-24, doc/crossings.md): the
  calibration ends at code 63 in both passes, clip 1, with the core's gm 2.30 % under N/Rref
  (about 43.4 mS against 44.4 mS), at ss, 85 C, 1.08 V with bcs resistors and capacitors;
  the same point with wcs passives gives code 44, and the other 30 points 20 to 47.
- Cause, by held-code DC runs (the cal bench's held deck at fixed codes, a script not kept,
  schematic, 2026-12-24): with bcs passives Rref is 10 % low, so the target N/Rref is
  44.4 mS (36.3 mS with wcs). The DAC unit follows Rref's corner (+30 % current at a code),
  but the core's gm rises only 8 to 10 % with it: 32.9 / 37.0 / 39.9 / 42.0 mS at codes
  8 / 24 / 40 / 56 (wcs: 29.4 / 33.5 / 36.8 / 39.4), about 0.13 mS a code near the top, so
  code 63, the DAC's top, is still under the target, as the crossing's record shows. At
  1.08 V vc is held near 1.05 V, so each step of current raises VGS2 and lowers M1's VDS
  (0.36 to 0.30 V over the codes): M1 nears triode and its gm flattens. The need lies past
  code 63.
- Fix (2026-12-25), at the cause: M2 doubled (eight devices of 40 um), and with it the
  replica's cascodes (32 um) and M3c (4.2 um), which keep M2's density so that the replica,
  M1 and M3 still share one VDS. `make sizing` (benches/sizing/headroom.py, held codes,
  schematic; doc/sizing.md, "Headroom of M1"): at that point M1's VDS at the need is 0.378 V
  against a saturation voltage of 0.242 V (135 mV of margin; 43 mV at code 63 before), and
  the core's gm slope at the need is 0.220 mS a code against 0.266 at mid-range (0.090
  against 0.186 before). The need there falls from past 63 to 43 with the range re-centred
  (the DAC's base 48 to 32 units, M3 2.76 to 2.1 um), and every crossing's nominal code lies
  within 16 to 43 (`make crossings`, cal bench, schematic, doc/crossings.md). The cost: M2's
  drain capacitance lowers the drain resonance: S21 at tt after calibration 16.32 to
  15.63 dB (rf bench, schematic).

## The DC mismatch bench: Rref read too fast, and vectors lost between analyses
- Seen: a current step between ga and gb read 10 ns after it gave Rref = 268.4 ohm, while an
  AC sweep gives 272.35 ohm flat from DC to 1 MHz and 267.7 ohm at 10 MHz (one sample,
  ss_cold, schematic). Cause: the bias stacks shunt the string's ends at high frequency.
  Fix: the DC bench reads Rref with a 1 kHz AC current, the transient bench 500 ns after its
  step.
- Seen: the search's .control loop echoed "&code: no such variable". Cause: a vector made
  by `let` belongs to one plot and is gone after the next analysis. Fix: the search state
  lives in `set` variables.

## A mismatch seed with no operating point (make mismatch-200)
- Seen: seed 48 of 200 at ss_cold (DC mismatch bench, schematic, 2026-12-24) stopped with
  "Transient op failed, timestep too small; trouble with node cmp" in the comparator's
  offset bisection; the other 199 ran.
- Cause: the log places it in the trim search, not the bisection (which had ended at
  -0.38 mV): the operating point of pass A's trial at code 18 found no solution by gmin or
  source stepping, nor by the transient fallback, at node cmp. With the strobe low the
  comparator's NAND SR latch holds either state, so its operating point has two stable
  solutions and a third between them; nothing tells Newton which.
- Fix: benches/mismatch/dc_trim.sp gives the latch's output an initial guess
  (`.nodeset v(cmp)=0`); no step reads the latch's state at an operating point, and each
  bisection transient sets it at the strobe. The deck of seed 48's run folder
  (build/mismatch_200, same header and seed), rerun by hand with ngspice: every trial
  solved, code_a 19, code_b 23, code 21, gm 35.83 mS against Rref 274.50 ohm: a gm error of
  -1.64 % (the failing run had stopped at code 18). The 200-seed run was not repeated after the fix (signoff/pending: mismatch_200).

## Sign-off configuration slips met while giving nowla_core its layout
- Seen: `signoff run signoff/nowla_core.toml` refused the layout rule rows: "the command of
  bench layout_rules never read $SIGNOFF_NETLIST". Cause: a bench with a cell must use the
  netlist it is given. Fix: benches/layout_rules.py takes the cell and its ports from the
  extracted netlist and fails unless the GDS's top cell is that cell with every port labelled
  (tests/test_layout_rules.py).
- Seen: the first clean-clone CI run with the drawn core (2026-12-24) met 24 of 24 rows but
  ended with a goals error: "this run measured no figure nowla_core.area_um2". Cause:
  signoff/nowla.toml is of kind models, which simulates the extracted core but runs no drawn
  checks, so it measures no area and runs no LVS (the layout fault listed there could not
  have been caught either). Fix: the area and the layout fault are judged in
  signoff/nowla_core.toml (kind analog); the second CI run ended SIGNOFF PASS on both.
- Seen: that CI run took 2349 s, over the 30-minute aim (1613 s before the core was drawn).
  Cause: the extracted core's transients run two to three times longer (each finger is a
  device); iip3, about 16 min on the extracted core, is the last locked row, so signoff
  started it some 12 min into the spec check (the order of the rows sets the order of the
  runs, not the order of the benches); the faults ran the cal and model benches (4.5 to
  5.5 min each on the extracted core) at three corners, two at a time. Attempt 1, the
  longest benches listed first, changed nothing. Fix: the iip3 row runs on the schematic as
  the specification sets it, with 20 ns of settling (note above); the model and iip3
  benches take their code from the DC trim search (2.2 min against 4.6 min on the
  extracted core); the Iref' fault is caught by the new row irefp_copy of the bias_dc
  bench (35 s) instead of replica_gm. The clean-clone CI run on the commit "200 seeds at
  ss_cold again after the latch guess" took 1525 s (spec 1038 s, faults 428 s), and the one
  after the model's follower change 1506 s (spec 1039 s, faults 408 s).

## The iip3 bench spent most of its time settling
- Seen: the iip3 bench at tt on the schematic (`signoff sim signoff/nowla.toml iip3 --corner
  tt`, 2026-12-24) took 7 min, 6 of them in the two-tone transient of 160 ns, of which the
  DFT reads the last 100 ns; on the extracted core it had taken 16 min in the CI run.
- Cause: 60 ns of settling, set before the held state started from its operating point. On
  that run's waveform (build/dev, tt, schematic), windows of 100 ns ending at 110, 120,
  130, 140, 150 and 160 ns gave IIP3 -7.283, -7.286, -7.296, -7.300, -7.300 and -7.301 dBm:
  the tones settle within 10 ns.
- Fix: 20 ns of settling, a transient of 120 ns; the row is set on the schematic, so the
  bench includes cells/nowla_core.spice itself and lists no nowla_core; its code comes from
  the DC trim search (61 s against 130 s for the transient search on the schematic).

## The model's records: its IM3 was far below the transistors' (make model-records)
- Seen: benches/model/records.py (model parameters fitted to the extracted core at tt,
  ss_cold, ff_hot and both range ends, 2026-12-24, doc/model.md): at tt and -35 dBm a tone
  the model's fundamental is within 0.02 dB of the transistor iip3 bench's, but its IM3 is
  -106.3 dBm against -74.1 dBm: IIP3 +8.8 dBm against -7.3 dBm.
- Cause: only M1's gm(v) is nonlinear in the model, fitted to a DC sweep; its IM3 comes
  mostly from a2 (a3 = 0 gives -107.1 dBm, a2 = 0 gives -126.7 dBm). The transistors' IM3
  comes from parts the model keeps linear (the follower, whose swing set IIP3 when RD was
  chosen, the cascode and the capacitances) or from gm at RF; not separated yet.
- Fix: the follower's M4 is M1's width at M1's current (the same density), so its current
  takes M1's normalised gm(u) (a2, a3 on u = V(d,fs) - vgs40); at -35 dBm a tone its output
  current swings by some 60 % of its bias. First try: the model's transient stopped at
  0.1 ns with "timestep too small" at rfout, even with no input; a probe showed V(rfout)
  growing tenfold every 37 ps from the operating point. Cause: the quadratic's second root
  (u near -0.48 V at tt): the operating point, started from 0 V, had landed on it, an
  unstable state. Fix: the cubic holds for |u| <= 0.1 V and goes on by its tangent beyond
  (monotonic at every corner's a2, a3), for M1 and the follower alike; the one-tone runs'
  lost operating points (note below) had the same cause. Records at tt (build/dev/va,
  2026-12-25): IM3 -70.7 dBm against the transistors' -74.1 dBm, IIP3 -9.1 dBm against
  -7.3 dBm (1.8 dB); the model's S21 at tt moved from 16.30 to 16.21 dB (0.22 dB from the
  transistors' instead of 0.31), since the follower's gm now follows the model's own DC
  level at d.
- Seen in the same runs: one-tone runs at -5 dBm (ss_cold, ss at 85 C) and -2.5 dBm (tt,
  ff_hot) stopped with "timestep too small"; with a3 = -20 /V^2 the model's operating point
  lands at V(s) = -1.76 V. Cause: the cubic gm(v) used far outside its +-40 mV fit has other
  DC solutions. Fix: the bounded cubic above; with it every one-tone sweep reaches its 1 dB
  point (the records still end a sweep at a failed run, and say so, should one fail).
- Seen: the calibration part's two-pass search at ss, 85 C, 1.08 V: 154 of 1000 runs clip a
  pass (transistors: 5 of 40). Cause: the need sits at code 43.7 with the shared current's
  spread of 8.9 %; it agrees with the range-end run (signoff/pending: trim_range_ends).

## The trim range at its ends: what a shift of the need would buy (analysis, not built)
- Seen: `make range-ends` (2026-12-24): 5 of 40 runs clip a pass at ss, 85 C, 1.08 V; 1 of
  40 at ff, -40 C, 1.32 V; the needs without mismatch lie at codes 43.7 and 21.9 (the model
  bench's DC search at each end).
- Cause: the passes split by the replica pair's dVT (sigma 6.6 mV at xa - xb at the hot end,
  about 6.7 codes a pass) on top of the need's spread (sigma 8 to 9 codes) and its 22-code
  move between the ends.
- Tried on the model's calibration part (terms fitted to each end's 40 seeds, 4000 draws, a
  script in build/dev/va, not committed): moving the need down uniformly by 2, 4, 6 and 8
  codes (what a smaller M3 or a larger DAC base would do) gives clipped passes of 11.6, 8.0,
  5.8 and 3.9 % at the hot end and 2.2, 3.3, 5.5 and 8.5 % at the cold end (15.1 and 1.7 %
  now): no shift brings both to 2 of 40 (5 %). Fix: none built; the range has to widen (a
  larger step on a smaller base, a change of the drawn DAC) or the split narrow (a larger
  pair or a larger dV) (signoff/pending: trim_range_ends).

## A plain `make` built only the logic
- Seen: a clone in a folder named Nowla_Cap (2026-12-25, before commit 09e6bf3): `make`, then
  `signoff run signoff/nowla_core.toml` outside make: "there is no file
  build/gds/nowla_core.gds"; the Python env, the model and the GDS were missing too.
- Cause: the Makefile includes Makefile.logic before its `all:` target, so make's default
  goal was the logic's first target; `make whole` and `make check` (README, CI) depend on
  `all` and never showed it.
- Fix: `.DEFAULT_GOAL := all` in the Makefile.

## The code sweep's bit read-back named a net the probe test could not find
- Seen: `pytest tests` (2026-12-24): tests/test_probe_names.py failed on benches/code_sweep.py:
  "k is no net of nowla_top".
- Cause: the read-back of the six code bits was built as `v(xtop.k{b})`, so no net name stood
  in the file for the test (which reads every xtop. probe against nowla_top and an
  extracted-style netlist) to check.
- Fix: the nets are written out (xtop.kb0 .. xtop.kb5, CODE_NETS); the test passes, and the
  sweep ran on the extracted core at the three corners (`make code-sweep`).

## One unit test failed once under load (cause not found)
- Seen: `pytest tests` in the project's checkout while two model-bench simulations ran
  (2026-12-25): 1 of 285 failed and the suite took 130 s instead of about 10 s; the failing
  test's name was not kept. Run again at once: 285 passed; every clean-clone CI run passed
  them (9.7 to 11.6 s).
- Cause: not found. The likeliest is tests/test_cosim_path.py, whose co-simulation deck runs
  under a 2-minute guard (a guard against a hang, not a measure).
- Fix: none; CI runs the tests with nothing else on the machine.

## The whole bench loaded no logic when signoff sim wrote elsewhere (third review E8)
- Seen: `signoff sim signoff/nowla.toml whole --corner tt --out DIR` with DIR at another
  depth than the default run folder: "Unable to open input file", the co-simulator with
  0 ports, and the bench failed with the d_cosim message (third review, E8). With
  `--out build/dev/OutCase` it happened to run: that folder's spec/whole/tt is six levels
  below the root too.
- Cause: benches/nowla_logic.inc named the logic's image relative to the default run folder
  (build/signoff/NAME/spec/BENCH/CORNER); `--out` moves the run folder. An absolute path
  fails instead when the project's path holds a capital (ngspice lowercases sim_args).
- Fix: the include names the image as $ROOT/build/rtl/nowla_cal_cosim.vvp. For a deck bench
  signoff links the image into the run folder under a lowercase name (./cosimNNNN) and
  writes that name in (`signoff help spec`: $ROOT for d_cosim), so any run folder and any
  letter case of the project's path hold; benches/nowla_bench.py, whose own decks signoff does
  not rewrite, replaces the same name by its copy in the run folder, as before.
  tests/test_cosim_path.py runs the whole bench once into a folder with capitals elsewhere
  (marked slow; `make unit` runs it). Runs (2026-12-25, extracted core, tt): `signoff sim
  signoff/nowla.toml whole --corner tt --out build/dev/OutCase` code 25, 15.80 dB;
  `signoff sim signoff/nowla.toml power --corner tt` 12.72 mW; the whole bench from a clone
  in a folder named Nowla_Cap (commit 992208b) code 25, 15.80 dB, as in CI run 1.

## The held state held chop 0 (third review E6)
- Seen: held_levels() in benches/nowla_bench.py gave chop 0 after done, while
  rtl/nowla_cal.sv leaves chop 1 (pass B's) until the next reset; benches/bias/dc.sp's
  cal_en = 0 section held chop 0 as well.
- Cause: every control but the code bits was written as 0.
- Fix: chop 1 in both (benches/mismatch/dc_trim.sp already had it). With cal_en 0 the replica
  and Iref' are off, and the figures did not move: cal at tt, extracted, replica_gm 1.4413 %
  as in CI run 1; bias_dc at tt, bias_mw 0.8464 mW and irefp_err_pct 0.0843 % as in CI run 1
  (`signoff sim signoff/nowla.toml cal|bias_dc --corner tt`, 2026-12-25).

## The replica figure was the core's (third review E5)
- Seen: the cal bench's replica_gm_err_pct is |gm_core\*Rref/N - 1| in the held state
  (cal_en 0): the core's gm, not the replica's. A first version of the replica's own slope,
  small-signal at the calibration's point (gates at vb -/+ dV/2), read -4.2 % at ff_hot where
  the core read +1.15 %.
- Cause: the row's figure is the one the gain follows (the locked row names it, so it stays);
  the small-signal slope at dV is not what the comparison weighs, because the pair's current
  difference bends over dV.
- Fix: the cal bench prints beside it the pair's slope from two DC points (dV and about 0)
  and its small-signal slope at vb, in both chop states (datasheet, section 6, "What the
  replica_gm row judges"): at ff_hot +0.25 % and +2.04 % against the core's +1.15 %.

## A pending row misread the kit's MIM area rule (third review E3)
- Seen: signoff/pending held mim_area_recommended: MIM.gR read as 1,748 um2 a chip, exceeded
  by the core's 8,089 um2 of cmim.
- Cause: the kit's figure (Mim_gR in sg13g2_tech_default.json of its KLayout DRC decks) is
  174,800 um2; it was read a factor of 100 low.
- Fix: the row removed; the core's cmim is 4.6 % of the rule, which counts the whole chip.

## The DC mismatch bench refused two seeds at ss, 85 C, 1.08 V with bcs passives
- Seen: `make range-ends` (schematic, 2026-12-25, after the headroom fix): seeds 7 and 10 at
  ss, 85 C, 1.08 V with bcs passives ended with "dV = V(gb) - V(ga) over the trials 0.1387 ..
  0.1404 V: the reference lost or moved in an operating point" (and 0.1512 .. 0.1528 V); the
  same seeds' other figures were not printed, so `signoff run signoff/nowla_ends.toml` could
  judge none of its rows there.
- Cause: the bench's guard allowed dV 1 % over a search's trials. The reference was not
  lost: with the need near code 43 at that point, the searches now visit codes up to 61,
  where V(gb) = V(vb) + dV/2 reaches 0.83 V at 1.08 V, and Iref's PMOS source (unit at about
  0.15 V VSD under its cascode) loses current as gb rises: without mismatch, dV falls from
  138.5 to 137.3 mV from code 16 to 63 and the source's current by 2.3 % (held codes,
  schematic). Iref' copies the sink, which does not drift, so the comparison moves by about
  half the source's drift where the search ends. A wider source cascode (2 x) or no source
  cascode left the drift within 0.1 % of where it was (held codes, schematic; not kept).
- Fix: the guard says what it guards: dV above 50 mV, unmoved by chop at a code (1 %), and a
  drift with the code of at most 3 %, printed as dv_drift_pct (tests/test_mismatch_dc.py).
  The ten first seeds there now run (drift 0.29 to 1.20 %; `signoff sim
  signoff/nowla_ends.toml mismatch --corner ss_hot_bcs --samples 10`).

## The extracted calibration's passes split after the DAC's base was cut to 32 units
- Seen: the cal bench on the extracted core at tt after the redraw (`signoff sim
  signoff/nowla.toml cal --corner tt`, 2026-12-25): passes 17 and 19, code 18, gm error
  -3.2 %, against 19 and 19 on the schematic (-2.04 %).
- Cause: the DAC's drain tracks run side by side with about 165 fF between neighbours; in
  the order base, b0, b1, ... b0's switching on kicked b1's drain, which at 2 uA recovers
  too slowly within a trial. Removing only the DAC drain nets' capacitors from the extracted
  netlist brought the passes back to 19 and 19.
- Fix: the tracks run base, b0, b5, b1, b4, b2, b3, so that two bits side by side always
  include one of 8 units or more (layout/nowla_dac.py, tests/test_layout_plan.py): passes 18
  and 19, code 19, gm error -2.11 % (extracted, tt).

## S21 fell 2.1 dB on the extracted core with M2 doubled
- Seen: `signoff sim signoff/nowla.toml rf --corner tt` after the redraw (2026-12-25): S21
  13.49 dB on the extracted core against 15.63 dB on the schematic (16.3 dB on the schematic
  before the change).
- Cause: the drain tank tuned low: the schematic's S21 peaks near 5.0 GHz and the extracted
  core's near 4.5 GHz. d carries 108 fF of wiring, 57 fF of it the coupling of M2's fingers
  to m, about 7 fF a device as before, now on eight devices; at 5.5 GHz S21 falls by about
  0.02 dB for each fF on d (copies of the extracted rf deck with wiring capacitors removed).
- Fix: Ld 2.1 nH (from 2.7 nH), by a sweep on the extracted core at tt: S21 14.39, 14.74,
  14.86 and 14.49 dB at 2.3, 2.1, 1.9 and 1.7 nH, with S11 -17.1, -15.6, -14.1 and -12.9 dB;
  2.1 nH keeps S11 under -15 dB. The drain coil fault follows the new value.

## The systematic gm error over the corners (third review E2): measured, not removed
- Seen: the cal bench at every crossing on the schematic (`make crossings`, 2026-12-25,
  doc/crossings.md) gives gm errors from -3.96 % (ff, -40 C, 1.32 V) to +0.37 % (ss, 85 C,
  1.08 V, bcs passives), -2.04 % at tt; the review's runs on the extracted core added -1 to
  -1.5 %.
- Cause, in two parts. (1) The replica pair compares a secant, the change of its current
  difference over dV = 105 to 150 mV, while the core's gm is a tangent at vb. At held codes
  (scratch deck, schematic, not kept) the replica's two devices' gm at vb -/+ dV/2 average
  2.3 % above the gm at vb at ff, -40 C, 1.32 V (ID(VGS) convex: moderate inversion) and
  3.6 % below it at ss, 85 C, 1.08 V with bcs passives at code 40 (concave: mobility and
  high current); the cal bench's own split (gm_rep against gm_rep_vb, extracted, old core)
  put this bend at +0.2, +0.6 and +1.8 % at tt, ss_cold and ff_hot. (2) The core against ten
  replicas at one bias: -1.1, -1.6 and -0.9 % there (the cascode's and the degeneration's
  share of each). Both move with the corner.
- Fix: in part, in the next entries: the constant terms and the dynamic term are removed
  ("The search stopped half a code low, and the core reads under its replicas"; "vb not
  settled at the strobe"); the bend remains (signoff/pending, systematic_gm). It scales with
  dV squared, so a smaller dV shrinks it, but the passes' split in codes grows as 1/dV unless
  the pair grows with it (bias power and the drawn input row): not tried.

## The model's S21 drifted to 0.50 dB from the extracted core with M2 doubled
- Seen: `signoff run signoff/nowla.toml` (2026-12-25, the core redrawn with eight M2 and
  Ld 2.1 nH): row model_s21 missed at ss_cold, 0.502 dB against at most 0.5 (0.41 at tt, 0.36
  at ff_hot); the model read 0.35 to 0.54 dB high at 5.0, 5.5 and 6.0 GHz alike.
- Cause: the model had no capacitance between d and m, and the extracted core now has about
  110 fF there (M2's fingers couple d to m, about 7 fF a device over eight devices); the Y fit
  spread it over cd and cm, which to ground do not feed d back to m.
- Fix: the model's cdm (d to m), fitted with the others (model/nowla_lna.va,
  benches/model/run_model.py): 108 to 117 fF; model S21 against the extracted core 0.13,
  0.06 and 0.18 dB at tt, ss_cold and ff_hot, the Y fit's worst misfit 0.8 to 1.1 % (was
  1.3 to 1.6 %) (`signoff sim signoff/nowla.toml model --corner tt,ss_cold,ff_hot`).

## The cal bench's slope deck lost its supply level between analyses
- Seen: the first run of the cal bench with the gm slope per code (`signoff sim
  signoff/nowla.toml cal --corner tt --schematic`, 2026-12-25) stopped with "&hv: no such
  variable" and measured nothing.
- Cause: the held levels were altered from a vector made by `let` before the first `ac`; the
  analysis makes a new plot, and the vector stayed behind in the old one (as in "The DC
  mismatch bench: Rref read too fast, and vectors lost between analyses").
- Fix: the level lives in a `set` variable (benches/nowla_bench.py, bench_cal); the same run
  then printed the slopes (0.431 mS a code at code 19 against 0.374 at mid-range).

## DC in the comparator's lines: sense and force lines at the load heads
- Seen: the design review of the plan (P3) and the third review (E2): the comparator read xa
  and xb at the core's pins, on the lines that carry Iref' (about 0.5 mA) from the replica's
  load heads to nowla_gmref; every ohm of such a line between RL's head and the comparator's
  tap on the Iref' side moves the calibrated gm by about +0.25 %, and the drawn core held about
  3 ohm of Metal4 there by estimate (the 1 um channel track from where the replica's drain
  joins it down to the south pins, 34 um at 0.088 ohm a square: about +0.7 %), which no
  capacitance-only extraction shows. With the comparator on the force lines again and 5 ohm in
  each (`make force-line`, cal bench, schematic, tt, 2026-12-25, doc/force_line.md) gm moved by
  +1.07 % (code 19 to 20; +1.31 % by the zero crossings of the comparator's input over the
  codes).
- Cause: the Iref' drop on the shared line adds to the comparator's input on the Iref' side in
  both chop states; the chop takes out what differs between the two sides and swaps with
  them (the loads' mismatch, which carries each side's whole current), not a drop that follows
  Iref' from side to side.
- Fix: four-wire sensing. xas and xbs leave RL's heads through RSa and RSb (rsil 1 x 2 um,
  22.9 ohm, no DC: a kit device, since signoff's LVS takes no ideal element and a port cannot
  share a net with another) on tracks of their own to ports beside xa and xb; the comparator
  reads them (nowla_top), nowla_gmref keeps xa and xb. Drawn at the heads (layout/core_replica.py,
  layout/nowla_core.py): the channel is 3 um wider for the two sense tracks (325 x 181 um).
  With 5 ohm in each force line gm now moves by +0.00 % (code 19 kept; -0.003 % by the
  crossings). `signoff run signoff/nowla_core.toml`: SIGNOFF PASS (DRC 0, LVS match with 23
  ports, 2708 fF of wiring, LU.b 13.9 um). On the extracted core at tt (`signoff sim
  signoff/nowla.toml cal|rf --corner tt`) the code (18, 19; 19), gm error (-2.04 %), S21
  (14.74 dB), NF (2.11 dB) and S11 (-15.58 dB) are those before the change. The two rsil draw
  mismatch too, so every device after them in the netlist draws anew for a given seed: the
  mismatch bench's samples are new ones (ss_cold, seeds 1 to 24: gm error -1.76 +- 1.83 %
  against -1.75 +- 1.97 % before, all within 8 %).
## vb not settled at the strobe: the search's decisions late by up to 2 codes' worth
- Seen: the cal bench on the extracted core at ss_cold (`signoff sim signoff/nowla.toml cal
  --corner ss_cold`, 2026-12-25) ended at code 19 (both passes 19, -3.02 %) although the
  replica's own secant at code 20 was still 0.53 % under 1/Rref, so both passes should have
  kept 20; with the bench's clock at 20 MHz (a scratch copy of the bench) pass B kept 20
  (-1.96 %). A scratch probe (v(xa) - v(xb) at each strobe's rise in the calibration
  transient, against the same trial code's operating point with the logic's levels held)
  found the comparator's input off its DC value by up to 3.8 mV at the strobe on the
  extracted core and 3.1 mV on the schematic (one code moves it by about 1.8 mV), and vb off
  by up to 4.8 mV; at code 20, the last steps' residue turned both passes' decisions.
- Cause: a trial had one clock (25 ns) between the code's step and the strobe, and vb does
  not settle in 25 ns: besides its own 2 ns (Cvb over M3), the core's gate network follows vb
  through Rbias (10 kohm on Cin and Cgs: 24 ns; gi was still 17 mV off at the strobe) and
  draws its charging current from the DAC's, and the steps of ga and gb kick the Iref stacks'
  cascode gates ncs and pcs (up to 7 and 3 mV), high-impedance nodes that recover over some
  100 ns. The probe with Rbias a hundred times larger still showed vb 3.8 mV off: both parts
  count.
- Fix: three clocks a bit (rtl/nowla_cal.sv: a second settling clock, S_SETTLE; done at edge
  39 of the 64 allowed). The same probe on the extracted core at ss_cold: the comparator's
  input within 1.6 mV of its DC value at every strobe and within 0.9 mV at the passes' last
  four trials; with the next entry's first centring the cal bench there ended at code 21
  (passes 20 and 21), -0.91 % (`signoff sim signoff/nowla.toml cal --corner
  tt,ss_cold,ff_hot`, 2026-12-25: -0.97, -0.91 and -0.84 % at tt, ss_cold and ff_hot). The
  residue comes from ncs and pcs; a capacitor there slows the power-up (an earlier note), so
  it stays.

## The search stopped half a code low, and the core reads under its replicas
- Seen: with no mismatch the gm error sat below zero at almost every crossing (-2.04 % at tt,
  schematic; `make crossings`, 2026-12-25), and two of its parts did not move with the
  corner: at the final code the replica's secant sat 0 to 1.3 % under 1/Rref, and the core's
  gm read about 0.7 % under ten replicas'.
- Cause: (1) each pass keeps the last code whose gm lies under the target, so the code ends
  between zero and one code under the need: half a code (0.5 to 0.6 %) low on average. (2)
  The core's gm is the ratio of Ls's current to v(gi) - v(s) at 100 MHz; its source moves on
  Ls's loss (1.38 ohm) and its body does not, so gmb takes gmb*1.38 ohm off gm: gmb/gm is 0.124
  at tt, at ff, -40 C, 1.32 V and at ss, 85 C, 1.08 V (the devices' own gm and gmb at held
  codes, scratch deck, schematic), 0.68 % of gm at 40 mS. The replica's pair shares one
  source resistor, which carries no difference, so it does not see this.
- First fix, replaced: Iref' 126.5 units for Iref's 125 (+1.2 %), which raised the search's
  threshold. The cal bench at tt went from -2.04 to -0.90 % (schematic), but every pass then
  searched 1 to 2.5 codes higher, and at ss, 85 C, 1.08 V with bcs passives, where gm per code
  is half its mid-range value, 5 of 80 passes clipped at 63 (`make range-ends`, 2026-12-25,
  with the sense taps' new mismatch draws), against 3 of 80 with the passes where they were
  (next entries).
- Fix: the logic applies one code above the passes' rounded mean, min(63, (code_a + code_b +
  3) >> 1) (rtl/nowla_cal.sv): half a code for the stop, and 0.7 % is about 0.6 code at
  mid-range. The passes search as before, so their clipping is unchanged; one code is 1.1 to
  1.2 % of gm in the cold, where the error was most negative, and 0.5 % at the slow, hot,
  low-supply top, where it was least. The DC trim deck, its replay, the model's records and
  the logic bench apply the same rule.

## The passes clip at the slow, hot top with the sense taps' draws
- Seen: `make range-ends` (2026-12-25, the final code one above the passes' mean, the sense
  taps RSa and RSb in nowla_replica): 3 of 80 passes at code 63 at ss, 85 C, 1.08 V with bcs
  passives against at most 2 (seeds 6, 8 and 14 of CI's 20: passes 20/63, 40/63 and 63/43,
  where the row allows 1); the CI run before the sense taps had none there. At ff, -40 C,
  1.32 V with wcs passives, 2 of 80 at code 0.
- Cause: the two rsil at the load heads take their own mismatch draws, so every device after
  them in the netlist draws anew for a given seed: the samples are new ones, not the old
  ones moved. They show that the passes' split reaches both ends of the DAC's range. In
  seed 8 the comparator's input at code 32 reads -12.9 mV in pass A and +35.4 mV in pass B:
  about 11 mV common to both, which the chop moves apart in codes, mostly the replica pair's
  mismatch current through RL (about 29 uA, a VT step of some 8 mV); at the top the input
  moves 0.45 to 0.75 mV a code, so the passes split by 20 to 40 codes there.
- Tried: a DAC base of 34 units for 32 (every code two down; drawn, DRC and LVS clean):
  seeds 1 to 20 gave 1 clipped pass at the top (the row allows 1 in 20 seeds) but 2 at code 0
  at ff, -40 C, 1.32 V with wcs passives (`signoff sim signoff/nowla_ends.toml mismatch --corner C --samples
  20 -j 2`, 2026-12-25). Reverted: the range is too narrow for the split at both ends at once.
- Fix: a wider trim span, in the entry "The trim's span and the replica's source resistor":
  M3 1.4 um with a DAC base of 16 units (seeds 1 to 20: 1 clipped pass at the top, none at
  code 0).
- Also seen in that run: one sample at ff, -40 C, 1.32 V (bcs, seed 18) stopped the DC bench
  with its offset bisection at 50.2 uV against the 50 uV it needs: the bisection steps by the
  injected current with a slope taken at code 32, and there the steps came out a little short
  of halving. It did not recur with base 32; the bench's bisection still counts 11 fixed steps.
- Also seen, in the range-end run with Iref' at 126.5 units (the first centring, replaced):
  one sample at ss, 85 C, 1.08 V (wcs, seed 25) failed: an operating point of pass B found the
  matrix singular at the comparator's tail (xtop.xcmp.tail) during gmin stepping, which the
  bench counts as a failed run. The tail floats while the strobe is low. It did not recur in
  the 160 runs of the final design (`make range-ends`, 2026-12-25); not fixed, and a later
  draw may meet it again.

## CI over its 30 minutes with the range ends beside it
- Seen: the clean-clone CI runs of commits f1f329c and 2ff5ac5 (2026-12-25) took 1898 and
  2000 s against the 1800 s aimed at: nowla.toml's spec took 1498 to 1542 s beside
  nowla_ends.toml (1099 to 1128 s) and the unit tests, against 872 s alone, and then its
  faults ran 363 to 419 s with most cores idle.
- Cause: the three ran at one priority, so the range ends (about 59 CPU-minutes) slowed
  nowla.toml's spec and were done before its faults began; the faults' few runs (the model
  bench at three corners) then left five or six cores idle.
- Fix: make check runs nowla_ends.toml at nice 19 (the Makefile's BESIDE), so that it takes
  the cores nowla.toml leaves idle, and its bench may take 30 minutes of wall time
  (signoff/nowla_ends.toml). The clean-clone CI run of commit 091e279: nowla.toml's spec in
  1070 s (the logic's third clock adds some 8 % to the calibrating benches), faults in 458 s,
  nowla_ends.toml's spec in 1670 s beside them, 1700 s in all. A shorter strobe transient in
  the DC bench's bisection (6 ns for 10 ns) was tried before and refused: at ss, 85 C it moved
  a seed's offset from 0.38 to -0.01 mV, the comparator not yet decided.

## The calibrated gm followed the passives' corner and temperature through Rs
- Seen: without mismatch the gm error at the crossings (`python3 benches/crossings.py -j 4
  --extracted cal bias_dc`, 2026-12-25, doc/crossings.md) lay at -2.2 to -2.8 % at the three
  cold points with bcs passives and at +0.6 to +1.0 % at the hot points with wcs passives;
  the replica's own small-signal slope at vb (replica_vb_err) and the core's gm parted by
  2.4 to 3.7 % at bcs and by -0.4 % at hot wcs, while the pair's secant sat within 0.6 % of
  1/Rref at every point: not the search and not the pair's bend, but the core against its
  replicas at one bias.
- Cause: Rs, rsil 10 x 8 um, gives the replica pair the DC drop that Ls's loss gives M1's
  source, but the coil's model holds a fixed 1.38 ohm while rsil moves with the passives'
  corner (-14 / +14 %) and its +3100 ppm/K: from 4.53 ohm (bcs, -40 C) to 8.59 ohm (wcs,
  85 C) about its 6.49 ohm at tt (ngspice op on the kit's models). With less drop the
  replicas carry more current at vb than a tenth of M1, the search stops low, and the core's
  gm ends under target: about 1 % an ohm in the cold. A scratch copy of the netlist with Rs
  an ideal 6.9 ohm took the four points of the table in doc/sizing.md ("The replica's source
  resistor and the trim's span") from -1.86, +0.67, -0.90 and -2.78 % to -0.07, -0.35, -0.90
  and -1.67 % (cal bench, schematic).
- Fix: Rs of four rppd in parallel (w 10 um, l 0.93 um), 7.8 ohm, within 7.15 to 8.44 ohm
  over the passives' corners and -40 to 85 C: the heads, a third of it, carry no sheet
  corner and the body's tempco is +170 ppm/K. The 0.9 ohm over N*R(Ls)/2 takes up the core's
  body term and the search's half code (an ideal 7.8 ohm gave -0.07, +0.67, +0.16 and
  -0.57 %). Built with the next entry's span: +0.88, +0.79, -0.67 and -0.15 %. Drawn in the
  same place (layout/core_replica.py): four devices stacked, each head under a Metal2 plate,
  Metal3 straps for sr and vss; `signoff run signoff/nowla_core.toml` SIGNOFF PASS.

## The trim's span and the passes' spread: one code 1.5 steps, a base of 16 units
- Seen: the passes' spread under mismatch reached both ends of the DAC's range (previous
  entries): at ss, 85 C, 1.08 V with bcs passives 3 of 80 passes at 63, at ff, -40 C, 1.32 V
  with wcs passives 2 of 80 at 0 (`make range-ends`, 2026-12-25), and a base of 34 units only
  moved the clipping from one end to the other.
- Cause: the range spanned 32 to 95 units (a ratio of 3.0), while the passes at the four ends
  need about 26 to over 100: the nominal needs move by 1.5 times in current over the ranges,
  the bias chain's mismatch (M3 against M1, the DAC's units) moves both passes of a seed, and
  the replica pair's offset parts them; at the slow, hot, low-supply top the core's gm per
  code is also at its lowest, so a pass's offset there costs the most codes.
- Fix: M3 at two of its 0.7 um fingers (1.4 um, M1/114; its cascode M3c 2.8 um) and a DAC
  base of 16 units: one code is 1.5 of the former steps and the range spans 24 to 118.5 of
  the former units. `signoff sim signoff/nowla_ends.toml mismatch --corner
  ss_hot_wcs,ss_hot_bcs,ff_cold_bcs,ff_cold_wcs --samples 20 -j 4` (schematic, 2026-12-25):
  within 4 %: 20, 20, 20 and 19 of 20 (were 19, 20, 17 and 18); clipped passes: 0, 1, 0 and
  0 of 40 (were 0, 3, 0 and 1). The cost is resolution: one code is about 1.6 % of gm at tt
  (1.1 % before). The DAC's layout keeps its 48 base sites, of which 16 hold units; the core's
  M3 and M3c are redrawn with fewer fingers.


## vb's step at done grew past its row with the smaller M3
- Seen: `signoff run signoff/nowla.toml` on commit c22ee67 (2026-12-25, M3 1.4 um): row
  vb_step_at_done missed at ff_hot, -132.5 uV 100 ns after cal_en falls against at most
  110 uV (-81.7 uV in the CI run of commit 091e279); -253 uV after 1 us, and the same step
  the other way when a calibration starts: a DC difference between the two states, not a
  transient. The bias blocks alone show it (bias_dc, dvb_cal_uv: 202 uV at ff_hot, 146 uV
  before).
- Cause: a scratch copy of the bias DC deck printing both states at ff_hot (schematic): with
  cal_en = 1 the switch joins nbx to nb, and nb then also carries the Iref' copy's gate
  current (1.3 nA an instance of 200 um2, 6.4 nA in all at 85 C, through the switch); nb,
  the diode of 8 units in nowla_iref with a 1/gm near 3.9 kohm, falls 25 uV, the Iref sink
  draws 96 nA less, and the difference flows into vb through M3's 1/gm: +202 uV. With cal_en
  = 0 the keeper feeds the copy's gates instead. M3 at 1.4 um has 1.5 times the 1/gm of the
  2.1 um M3, so the same current moved vb 1.5 times as far (in codes the step is the same
  0.08 LSB, but the row holds vb in uV).
- Fix: nb's diode and feeder doubled in nowla_iref (64 PMOS units into 16 NMOS units, the
  cascodes and the switch at twice their width, so the density and nb's level are as before):
  nb's 1/gm halves and the bias blocks' step with it, 202 to 101 uV at ff_hot (the same
  scratch deck). The cost: 32 uA more from vdd in nowla_iref (about 38 uW at 1.2 V).
  `signoff run signoff/nowla.toml` on commit 6a7e81c (2026-12-25, extracted core): the row
  reads 25.7, 10.1 and -48.0 uV at tt, ss_cold and ff_hot; bias_power 0.846 mW at tt (0.827
  before).

## make cal-offset failed every run: its bench called the machine's python3
- Seen: `make cal-offset` (2026-12-25, commit 7ea252d) wrote "failed" for all four cases; each
  run's command.log ended with "ModuleNotFoundError: No module named 'skrf'".
- Cause: benches/cal_offset.py writes its own copy of the configuration, and its cal bench
  command was `python3 benches/nowla_bench.py cal`, the machine's interpreter, which has no
  scikit-rf; signoff/nowla.toml calls the project's build/venv/bin/python.
- Fix: the copy calls build/venv/bin/python too. The rerun: passes split by 4 codes with the
  comparator's input shifted by +-5 mV, final code 21 at ss_cold as unshifted, gm error +0.28
  and +0.44 % (doc/cal_offset.md).

## The DC search does not decide every trial as the loop does
- Seen: the same seeds through the DC trim search (bench mismatch) and the transient loop
  (bench mismatch_tran, the logic in Icarus), both on the schematic (2026-12-26, commit
  5689ed8; 2 seeds at ss_cold, 8 at ff, -40 C, 1.32 V, wcs; doc/mismatch.md, "The DC search
  beside the transient loop"): 9 of the 20 passes end on another code, 8 of them lower in the
  loop (seed 7's pass A at ff_cold_wcs by two codes), and 6 of the 10 final codes differ by
  one. An earlier cross-check (2026-12-24, before the second settling clock and the DAC base
  of 16 units) had two seeds within one code. The verdicts against 8 % and 4 % are the same
  on every seed.
- Cause: not found yet. Both passes move the same way, so it is not the comparator's static
  offset, which the chop cancels; the DC search measures that offset once (code 32, chop 0)
  and takes each trial as an operating point, where the loop decides after two settling
  clocks with the strobe's own transient.
- Fix: none yet (signoff/pending, dc_search_vs_loop). Next: the comparator's input at each
  strobe in the loop against the DC trial's, for the passes that differ.

## make model-records asked signoff to simulate into a CI run's folders
- Seen: `benches/model/records.py --sim -j 2 --model tt=CLONE/build/signoff/nowla/spec/model/tt`
  (and ss_cold, ff_hot; 2026-12-26, commit 08ef060) printed "holds files that signoff did not
  write; give another --out" for the three given folders. signoff refused, so no folder was
  changed and the records read them as given.
- Cause: has_result looked only for spec/BENCH/*/command.log under a folder, the layout of a
  `signoff sim --out` folder; a `signoff run` folder's spec/model/tt is a run itself, which
  run_folder already took.
- Fix: has_result also takes a folder that holds command.log; a test gives it such a folder.

## The DC bench's offset bisection ended coarser than 50 uV in 3 of 80 seeds
- Seen: `make model-records` (2026-12-26, commit 08ef060): the mismatch bench failed seeds 4
  and 38 at tt and seed 4 at ff_hot ("offset bisection resolution 5.18e-05 V", 5.38e-05 and
  5.10e-05 against at most 50 uV); the records count them as failed (doc/model.md). The
  row's 40 seeds at ss_cold, 200 at ss_cold and 160 at the range ends all resolved.
- Cause: the deck maps a wanted v(xas) - v(xbs) to the current of Ioff once, by the first
  point and the slope (vd0, k), and then sets lo or hi to the difference it measures. Each
  step lands up to about 30 uV from the midpoint (tt seed 4: the step aimed at 0 V read
  -27 uV, the last two aimed near -5 uV read -32 and -35 uV), so near the end the interval
  shrinks by less than half and 11 steps leave it above 50 uV.
- Fix: not made yet (signoff/pending, dc_offset_bisection): bisect on the current, or correct
  the map by each step's reading; the bench's rows and records then rerun.

## The range ends' first samples were ended for waiting
- Seen: the CI run of commit b09fe1f failed (exit 2 after 2209 s): nowla_ends.toml's spec
  got no value from 8 of 80 runs, "ngspice dc_trim: time-out after 20 min" at ss_hot_wcs
  samples 1 to 8. In the clean-clone CI run of commit 2c7da89 (2026-12-26, `bash .ci/run`) the same
  eight samples had taken 1170 to 1183 s of wall time, started at once with the
  configuration, against 53 to 86 s for each of the 72 later samples.
- Cause: make check starts nowla_ends.toml at nice 19 beside nowla.toml; its first eight
  samples got almost no CPU while nowla.toml's benches held the cores, and run_ngspice's
  time-out counted wall time, so it ended runs for waiting once nowla.toml's spec ran a
  little longer.
- Fix: run_ngspice limits ngspice's CPU time (RLIMIT_CPU; 20 CPU-minutes for dc_trim, about
  20 times a sample's cost) and no longer its wall time; signoff's wall-time bound on one
  mismatch run (minutes in signoff/nowla_ends.toml) is 100 minutes, within CI's 120.
  tests/test_cpu_limit.py: a spinning deck ends at a 2 CPU-s limit, a deck that waits 4 s
  in a child process under that limit passes. `signoff sim signoff/nowla_ends.toml mismatch
  --corner ss_hot_wcs --samples 2 -j 2` (2026-12-26) gives seeds 1 and 2 as before. The
  benches of nowla.toml run at the normal priority and keep signoff's 30 minutes.
