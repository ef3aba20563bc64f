* Nowla: the core with its code held, swept over the codes (doc/sizing.md, "Headroom of M1")
* The whole IP (nowla_top, schematic: device probes) with the logic's outputs held by DC
* sources at nowla_top's logic ports (its kit buffers in between). At each code:
* - cal_en 0 (the running state): the core's gm by a 100 MHz AC probe from the 50 ohm input
*   (i_s in Ls against v(gi) - v(s)); M1's VDS (v(m) - v(s)) and its saturation voltage
*   (PSP's vdss of one of its 20 equal instances);
* - cal_en 1, chop 1: v(xa) - v(xb), whose sign change over the codes marks the nominal need
*   (the comparator's offset left out).
* Prints one `held code=... ` line a code and `done = 1`.
.include cells/nowla_top.spice
.csparam c_vdd = {vdd}
.option method=gear
Vdd vdd 0 {vdd}
Vss vss 0 0
Vstb p_strobe 0 0
Ccmp cmp 0 5f
Vh_b0 p_b0 0 0
Vh_b1 p_b1 0 0
Vh_b2 p_b2 0 0
Vh_b3 p_b3 0 0
Vh_b4 p_b4 0 0
Vh_b5 p_b5 0 {vdd}
Vh_cal p_cal_en 0 0
Vh_chop p_chop 0 {vdd}
Vrf rf_s 0 dc 0 ac 1
Rsrc rf_s rfin 50
Rload rfout 0 50
Xtop rfin rfout p_strobe p_b0 p_b1 p_b2 p_b3 p_b4 p_b5 p_cal_en p_chop cmp vdd vss nowla_top
.nodeset v(cmp)=0
.control
set num_threads=1
set vdd = "$&c_vdd"
foreach tc 0 4 8 12 16 20 24 28 30 32 34 36 40 44 48 52 56 60 63
  foreach bit 0 1 2 3 4 5
    let hb = (floor($tc/2^$bit) - 2*floor($tc/2^($bit+1)))*$vdd
    alter vh_b$bit dc = $&hb
  end
  alter vh_cal dc = 0
  ac lin 1 100meg 100meg
  let is = i(l.xtop.xls.l1)
  let gm = real(is/(v(xtop.gi) - v(xtop.s)))*1000
  set gmv = "$&gm"
  op
  let vds1 = v(xtop.xcore.xcas.m) - v(xtop.s)
  let vdss1 = @n.xtop.xcore.xcas.xm1a.nsg13_lv_nmos[vdss]
  let id1 = @n.xtop.xcore.xcas.xm1a.nsg13_lv_nmos[ids]*20000
  set s1 = "vds1=$&vds1 vdss1=$&vdss1 id1_ma=$&id1"
  alter vh_cal dc = $vdd
  op
  let vx = (v(xtop.xa) - v(xtop.xb))*1000
  echo "held code=$tc gm_ms=$gmv $s1 vx_mv=$&vx"
end
echo "done = 1"
.endc
.end
