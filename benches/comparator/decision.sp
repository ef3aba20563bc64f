* nowla_comparator: decisions for +1 mV and -1 mV, time to a decision, kickback
* Three comparators at input common modes 0.70, 0.875 and 1.05 V. Each gets its clock
* from the bench through a kit buffer (real edges) and its inputs through 400 ohm
* (the replica drain's source impedance); q drives one kit buffer. Five evaluations
* with +1, -1, +1, -1, +1 mV, so q must change at every one (a missed or held decision
* shows). Prints:
*   dec_p1mv    1 if every +1 mV evaluation at every common mode gave q = 1
*   dec_m1mv    1 if any -1 mV evaluation gave q = 1 (so 0 is correct)
*   tdec_ns     longest time from clk rising (50 %) to q crossing 50 %, cycles 2..5
*   kick_mv     largest excursion of inp or inn from its source (across the 400 ohm)
*   kickd_mv    largest differential excursion (a transient during the evaluation)
*   idd_ua      average supply current of one comparator with its clock and load
*               buffers at 40 MHz (cycles 2..5)
*   kickres_uv  largest differential excursion left 0.2 ns before a rising clk edge,
*               i.e. what kickback could add to the next decision
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ckin 0 pulse(0 {vdd} 5n 50p 50p 12.45n 25n)
* differential input: changes in the middle of each precharge (clk low)
Vd vd 0 pwl(0 1m 19.5n 1m 20.5n -1m 44.5n -1m 45.5n 1m 69.5n 1m 70.5n -1m 94.5n -1m 95.5n 1m)

.subckt cmpbench cm vd vdd vss ckin q inp inn sp sn clk
Bp sp 0 v = v(cm) + 0.5*v(vd)
Bn sn 0 v = v(cm) - 0.5*v(vd)
Rp sp inp 400
Rn sn inn 400
Xck clk ckin vdd vss sg13g2_buf_1
Xdut inp inn clk q vdd vss nowla_comparator
Xload qo q vdd vss sg13g2_buf_1
Cload qo vss 5f
.ends cmpbench

Vc1 c1 0 0.7
Vc2 c2 0 0.875
Vc3 c3 0 1.05
X1 c1 vd vdd vss ckin q1 ip1 in1 sp1 sn1 ck1 cmpbench
X2 c2 vd vdd vss ckin q2 ip2 in2 sp2 sn2 ck2 cmpbench
X3 c3 vd vdd vss ckin q3 ip3 in3 sp3 sn3 ck3 cmpbench

.control
set num_threads=1
save vdd vdd#branch q1 q2 q3 ck1 ck2 ck3 ip1 in1 sp1 sn1 ip2 in2 sp2 sn2 ip3 in3 sp3 sn3
tran 5p 131n
let vh = v(vdd)[0]/2
let pok = 1
let mbad = 0
let tmax = 0
let kmax = 0
let kdmax = 0
let krmax = 0
foreach i 1 2 3
  meas tran qa find v(q$i) at=16n
  meas tran qb find v(q$i) at=41n
  meas tran qc find v(q$i) at=66n
  meas tran qd find v(q$i) at=91n
  meas tran qe find v(q$i) at=116n
  if qa < vh
    let pok = 0
  end
  if qc < vh
    let pok = 0
  end
  if qe < vh
    let pok = 0
  end
  if qb > vh
    let mbad = 1
  end
  if qd > vh
    let mbad = 1
  end
  foreach k 26e-9 51e-9 76e-9 101e-9
    meas tran td trig v(ck$i) val=$&vh rise=1 td=$k targ v(q$i) val=$&vh cross=1 td=$k
    if td > tmax
      let tmax = td
    end
  end
  let ka = vecmax(abs(v(ip$i) - v(sp$i)))
  let kb = vecmax(abs(v(in$i) - v(sn$i)))
  let kd = vecmax(abs(v(ip$i) - v(sp$i) - v(in$i) + v(sn$i)))
  let kv = v(ip$i)-v(sp$i)-v(in$i)+v(sn$i)
  foreach k 29.8e-9 54.8e-9 79.8e-9 104.8e-9
    meas tran kr find kv at=$k
    if abs(kr) > krmax
      let krmax = abs(kr)
    end
  end
  if ka > kmax
    let kmax = ka
  end
  if kb > kmax
    let kmax = kb
  end
  if kd > kdmax
    let kdmax = kd
  end
end
let dec_p1mv = pok
let dec_m1mv = mbad
let tdec_ns = tmax*1e9
let kick_mv = kmax*1e3
let kickd_mv = kdmax*1e3
let kickres_uv = krmax*1e6
meas tran iddavg avg i(vdd) from=30e-9 to=130e-9
let idd_ua = -iddavg*1e6/3
print dec_p1mv dec_m1mv tdec_ns kick_mv kickd_mv kickres_uv idd_ua
.endc
.end
