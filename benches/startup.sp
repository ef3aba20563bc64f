* Start-up of nowla_iref with its real consumers.
* Supply ramps 0 -> vdd over 1 us with every node at 0 V (uic). Loads: nowla_gmref (cal_en = 0,
* replica drains xa, xb through 2 kohm rppd loads to vdd), nowla_dac at code 32, and the core's
* mirror diode at vb (L = 0.13 um NMOS, W = 2.8 um, as in benches/bias/dc.sp). Logic levels
* through kit buffers whose supply ramps with vdd.
* Prints:
*   iref_start_pct  current of the reference's gm branch (MN1) at 2 us after the end of the ramp,
*                   as a per cent of its operating-point value at the same corner
*   idac_start_pct  the DAC's output current into vb at that time, per cent of its operating point
*   iref_op_ua      the operating-point current of MN1
*   t95_us          time after the end of the ramp at which MN1 reaches 95 % of its operating value
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
* nowla_dac is part of nowla_core (a listed cell that this bench does not instantiate), so its
* netlist is included here
.include cells/nowla_dac.spice
xir pb nb vdd 0 nowla_iref
xgm vb ga gb xa xb chop cal_en pb nb vdd 0 nowla_gmref
xda b0 b1 b2 b3 b4 b5 pb vdac vdd 0 nowla_dac
vvda vdac vb 0
xm3 vb vb 0 0 sg13_lv_nmos w=2.8u l=0.13u ng=1
xrla vdd xa 0 rppd w=1u l=7.5u
xrlb vdd xb 0 rppd w=1u l=7.5u
* code 32 (b5 = 1), cal_en = 0, chop = 0, through kit buffers
xbf0 b0 0 vdd 0 sg13g2_buf_1
xbf1 b1 0 vdd 0 sg13g2_buf_1
xbf2 b2 0 vdd 0 sg13g2_buf_1
xbf3 b3 0 vdd 0 sg13g2_buf_1
xbf4 b4 0 vdd 0 sg13g2_buf_1
xbf5 b5 vdd vdd 0 sg13g2_buf_1
xbfc cal_en 0 vdd 0 sg13g2_buf_1
xbfh chop 0 vdd 0 sg13g2_buf_1
.option method=gear reltol=1e-4
.control
set num_threads=1
save @n.xir.xmn1.nsg13_lv_nmos[ids] i(vvda) v(pb) v(vdd)
op
let iop = @n.xir.xmn1.nsg13_lv_nmos[ids]
let idop = i(vvda)
set iops = "$&iop"
set idops = "$&idop"
tran 2n 3.2u uic
let imn1 = @n.xir.xmn1.nsg13_lv_nmos[ids]
meas tran i3 find imn1 at=3u
meas tran id3 find i(vvda) at=3u
let pct = 100*i3/$iops
let dpct = 100*id3/$idops
let iopu = $iops*1e6
echo "iref_start_pct = $&pct"
echo "idac_start_pct = $&dpct"
echo "iref_op_ua = $&iopu"
* settling time only when the current got there (a failed measure would void the run)
if pct > 95
  let lvl = 0.95*$iops
  meas tran t95 when imn1=lvl rise=last
  let t95u = (t95 - 1u)*1e6
  echo "t95_us = $&t95u"
end
.endc
.end
