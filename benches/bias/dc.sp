* Bias DC bench: nowla_iref + nowla_gmref + nowla_dac, with the core's mirror diode at vb.
* M3 stand-in: one L = 0.13 um NMOS diode of M3's size, W = 1.4 um in 2 fingers (with the
* DAC's 16-unit base, the needed code sits near 19 at tt); M1/M3 = 160/1.4 = 114.29, so
* 114.29*gm(M3) estimates the core gm (M3's VDS is VGS here, not the core's: an estimate). Replica drains xa, xb held at vdd - 0.3 V by the bench.
* Logic (code bits, cal_en, chop) reaches the blocks through kit buffers (sg13g2_buf_1).
* Prints, at the corner being run:
*   iu_ua         mean DAC unit current, (Idac(63) - Idac(0))/63
*   idac0_ua idac32_ua idac63_ua   DAC output current into vb at codes 0, 32, 63
*   lsb_pct       one unit as a share of Idac at code 32
*   step_min_ratio  smallest code step over the 63 steps, in units of the mean step (monotonic if > 0)
*   iref_ua       current through Rref, dV/Rref (Rref from a probe pair of the same rppd halves)
*   dv_mv         V(gb) - V(ga)
*   irefp_ratio_a, irefp_ratio_b   Iref'/Iref-sink (cal_en = 1; chop = 0 from xa, chop = 1 from xb)
*   irefp_err_pct  the larger |Iref'/Iref-sink - 1| of the two, in per cent
*   ierr_ua, ierr_pct   source minus sink current flowing into vb (cal_en = 0), and per cent of Iref
*   dvb_cal_uv    V(vb) with cal_en = 1 (chop 0) minus V(vb) with cal_en = 0 (chop 1), code 32
*   ixa_off_na    current drawn from xa with cal_en = 0 (switch open)
*   isup_iref_ua isup_gmref_cal0_ua isup_gmref_cal1_ua isup_dac_c32_ua   supply current by block
*   bias_mw       (iref + gmref + dac at code 32) supply power, cal_en = 0
*   gm_ratio_c32  114.29*gm(M3)*Rref/N at code 32, N = 10 (1 = on target)
*   code_need     code at which 114.29*gm(M3)*Rref/N = 1 (interpolated; -1 or 64 if outside 0..63)
*   units_need    16 + code_need: the current the core needs, in DAC units
*   ncsx_minus_ncs_mv  cascode bias of Iref' minus that of the Iref sink (code 32, cal_en = 0)
vdd_ir vdd_ir 0 {vdd}
vdd_gm vdd_gm 0 {vdd}
vdd_da vdd_da 0 {vdd}
vdd_lg vdd_lg 0 {vdd}
* nowla_dac is part of nowla_core (a listed cell that this bench does not instantiate), so its
* netlist is included here
.include cells/nowla_dac.spice
xir pb nb vdd_ir 0 nowla_iref
xgm vbg ga gb xa xb chop cal_en pb nb vdd_gm 0 nowla_gmref
vvbg vbg vb 0
xda b0 b1 b2 b3 b4 b5 pb vdac vdd_da 0 nowla_dac
vvda vdac vb 0
xm3 vb vb 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=2
vxa xa 0 {vdd-0.3}
vxb xb 0 {vdd-0.3}
* logic levels: the code (0..63) and control levels 0/1, scaled to vdd, through kit buffers
vref vr 0 {vdd}
vcd cd 0 0
vcc cc 0 0
* chop 1 with cal_en = 0: the logic's state after done (rtl/nowla_cal.sv)
vch ch 0 1
bl0 l0 0 v=v(vr)*(floor((v(cd)+0.25)/1) - 2*floor((v(cd)+0.25)/2))
bl1 l1 0 v=v(vr)*(floor((v(cd)+0.25)/2) - 2*floor((v(cd)+0.25)/4))
bl2 l2 0 v=v(vr)*(floor((v(cd)+0.25)/4) - 2*floor((v(cd)+0.25)/8))
bl3 l3 0 v=v(vr)*(floor((v(cd)+0.25)/8) - 2*floor((v(cd)+0.25)/16))
bl4 l4 0 v=v(vr)*(floor((v(cd)+0.25)/16) - 2*floor((v(cd)+0.25)/32))
bl5 l5 0 v=v(vr)*(floor((v(cd)+0.25)/32) - 2*floor((v(cd)+0.25)/64))
blc lc 0 v=v(vr)*v(cc)
blh lh 0 v=v(vr)*v(ch)
xbf0 b0 l0 vdd_lg 0 sg13g2_buf_1
xbf1 b1 l1 vdd_lg 0 sg13g2_buf_1
xbf2 b2 l2 vdd_lg 0 sg13g2_buf_1
xbf3 b3 l3 vdd_lg 0 sg13g2_buf_1
xbf4 b4 l4 vdd_lg 0 sg13g2_buf_1
xbf5 b5 l5 vdd_lg 0 sg13g2_buf_1
xbfc cal_en lc vdd_lg 0 sg13g2_buf_1
xbfh chop lh vdd_lg 0 sg13g2_buf_1
* Rref probe: the same two rppd halves, driven by 0.5 mA
iprb 0 rp1 0.5m
xrp1 rp1 rp2 0 rppd w=4u l=1.66u
xrp2 rp2 0 0 rppd w=4u l=1.66u
.option reltol=1e-5 vntol=1e-8 abstol=1e-14
.control
set num_threads=1
save all @n.xm3.nsg13_lv_nmos[gm]
* ---- cal_en = 0, chop = 1 (after done): codes 0..63 ----
dc vcd 0 63 1
let rref = v(rp1)/0.5e-3
let idac = i(vvda)
let ratio = 114.29*@n.xm3.nsg13_lv_nmos[gm]*rref/10
let iu = (idac[63] - idac[0])/63
let step = (idac[1,63] - idac[0,62])/iu
let stepmin = vecmin(step)
let cn = 64
if ratio[0] >= 1
  let cn = -1
end
let j = 0
while j < 63
  if ratio[j] < 1
    if ratio[j+1] >= 1
      let cn = j + (1 - ratio[j])/(ratio[j+1] - ratio[j])
    end
  end
  let j = j + 1
end
let dv = v(gb)[32] - v(ga)[32]
let iref = dv/rref[32]
let o_iu = iu*1e6
let o_i0 = idac[0]*1e6
let o_i32 = idac[32]*1e6
let o_i63 = idac[63]*1e6
let o_lsb = 100*iu/idac[32]
let o_iref = iref*1e6
let o_dv = dv*1e3
let o_ierr = i(vvbg)[32]*1e6
let o_ierrp = 100*i(vvbg)[32]/iref
let o_ixa = -i(vxa)[32]*1e9
let o_sir = -i(vdd_ir)[32]*1e6
let o_sg0 = -i(vdd_gm)[32]*1e6
let o_sda = -i(vdd_da)[32]*1e6
let o_mw = (o_sir + o_sg0 + o_sda)*v(vr)[32]*1e-3
let gmr = ratio[32]
let vb0 = v(vb)[32]
echo "iu_ua = $&o_iu"
echo "idac0_ua = $&o_i0"
echo "idac32_ua = $&o_i32"
echo "idac63_ua = $&o_i63"
echo "lsb_pct = $&o_lsb"
echo "step_min_ratio = $&stepmin"
echo "iref_ua = $&o_iref"
echo "dv_mv = $&o_dv"
echo "ierr_ua = $&o_ierr"
echo "ierr_pct = $&o_ierrp"
echo "ixa_off_na = $&o_ixa"
echo "isup_iref_ua = $&o_sir"
echo "isup_gmref_cal0_ua = $&o_sg0"
echo "isup_dac_c32_ua = $&o_sda"
echo "bias_mw = $&o_mw"
echo "gm_ratio_c32 = $&gmr"
let un = 16 + cn
echo "code_need = $&cn"
echo "units_need = $&un"
echo "vb_v = $&vb0"
let o_ncx = (v(xgm.ncsx)[32] - v(xgm.ncs)[32])*1e3
echo "ncsx_minus_ncs_mv = $&o_ncx"
set vb0s = "$&vb0"
* ---- code 32, cal_en = 1, chop = 0 then 1 ----
alter vcd dc = 32
alter vcc dc = 1
alter vch dc = 0
op
let isink = @n.xgm.xmns0.nsg13_lv_nmos[ids] + @n.xgm.xmns1.nsg13_lv_nmos[ids] + @n.xgm.xmns2.nsg13_lv_nmos[ids] + @n.xgm.xmns3.nsg13_lv_nmos[ids] + @n.xgm.xmns4.nsg13_lv_nmos[ids]
let ra = -i(vxa)/isink
let o_sg1 = -i(vdd_gm)*1e6
let o_dvb = (v(vb) - $vb0s)*1e6
echo "irefp_ratio_a = $&ra"
set ras = "$&ra"
echo "isup_gmref_cal1_ua = $&o_sg1"
echo "dvb_cal_uv = $&o_dvb"
alter vch dc = 1
op
let isink = @n.xgm.xmns0.nsg13_lv_nmos[ids] + @n.xgm.xmns1.nsg13_lv_nmos[ids] + @n.xgm.xmns2.nsg13_lv_nmos[ids] + @n.xgm.xmns3.nsg13_lv_nmos[ids] + @n.xgm.xmns4.nsg13_lv_nmos[ids]
let rb = -i(vxb)/isink
echo "irefp_ratio_b = $&rb"
let ea = abs($ras - 1)
let eb = abs(rb - 1)
let o_irp = 50*(ea + eb + abs(ea - eb))
echo "irefp_err_pct = $&o_irp"
.endc
.end
