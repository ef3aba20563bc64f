* nowla_comparator: input offset by a binary search (run with mismatch samples)
* Three comparators at input common modes 0.70 V, 0.875 V and vdd - 0.2 V (the upper end
* of the replica drains' range, 0.2..0.3 V below vdd), each with its own
* differential source, searched side by side: one short transient a step (a precharge
* then one evaluation), 12 steps over -16..+16 mV, so the flip point is known to 8 uV.
* Clock through a kit buffer, inputs through 400 ohm, q loaded by a kit buffer.
* The offset is the differential input (inp - inn) at which q flips: q = 1 above it.
* Prints offset_mv (0.875 V), offset_lo_mv (0.70 V), offset_hi_mv (vdd - 0.2 V) and
* offset_edge = 1 if any search ended at the edge of its range (then it is no offset).
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ckin 0 pulse(0 {vdd} 5n 50p 50p 12.45n 25n)

.subckt cmpoff cm vd vdd vss ckin q
Bp sp 0 v = v(cm) + 0.5*v(vd)
Bn sn 0 v = v(cm) - 0.5*v(vd)
Rp sp inp 400
Rn sn inn 400
Xck clk ckin vdd vss sg13g2_buf_1
Xdut inp inn clk q vdd vss nowla_comparator
Xload qo q vdd vss sg13g2_buf_1
Cload qo vss 5f
.ends cmpoff

Vc1 c1 0 0.7
Vc2 c2 0 0.875
Vc3 c3 0 {vdd-0.2}
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
X1 c1 d1 vdd vss ckin q1 cmpoff
X2 c2 d2 vdd vss ckin q2 cmpoff
X3 c3 d3 vdd vss ckin q3 cmpoff

.control
set num_threads=1
save vdd q1 q2 q3
* search state lives in variables: vectors belong to one plot and each run makes a new one
set lo1 = -16e-3
set hi1 = 16e-3
set lo2 = -16e-3
set hi2 = 16e-3
set lo3 = -16e-3
set hi3 = 16e-3
repeat 12
  let m = ($lo1 + $hi1)/2
  set m1 = "$&m"
  alter vd1 dc = $&m
  let m = ($lo2 + $hi2)/2
  set m2 = "$&m"
  alter vd2 dc = $&m
  let m = ($lo3 + $hi3)/2
  set m3 = "$&m"
  alter vd3 dc = $&m
  tran 10p 17n
  let vh = v(vdd)[0]/2
  if v(q1)[length(v(q1))-1] > vh
    set hi1 = $m1
  else
    set lo1 = $m1
  end
  if v(q2)[length(v(q2))-1] > vh
    set hi2 = $m2
  else
    set lo2 = $m2
  end
  if v(q3)[length(v(q3))-1] > vh
    set hi3 = $m3
  else
    set lo3 = $m3
  end
  destroy
end
let offset_lo_mv = 1e3*($lo1 + $hi1)/2
let offset_mv = 1e3*($lo2 + $hi2)/2
let offset_hi_mv = 1e3*($lo3 + $hi3)/2
let offset_edge = 0
if abs(offset_lo_mv) > 15.9
  let offset_edge = 1
end
if abs(offset_mv) > 15.9
  let offset_edge = 1
end
if abs(offset_hi_mv) > 15.9
  let offset_edge = 1
end
print offset_mv offset_lo_mv offset_hi_mv offset_edge
.endc
.end
