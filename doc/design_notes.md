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
- Fix: MA and MB share one source resistor of N*R(Ls)/2 = 6.9 ohm (rsil), which copies Ls's DC
  drop without degenerating the difference. Simulated at tt: source node 6.9 mV against the
  core's 6.2 mV (the 0.7 mV difference moves gm by about 0.6 %; the resistor's heads were left
  as they are).
