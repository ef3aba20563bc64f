* Nowla: one mismatch sample of the calibration as a DC trim search (row gm_mismatch)
*
* Run by benches/mismatch_dc.py in signoff's run folder: it writes mismatch_inc.spice there
* (signoff's models and listed cells, the schematic cells/nowla_core.spice, nowla_top) and
* reads what this deck echoes. One ngspice run, so every step below sees the same draw.
* The whole IP (nowla_top: core, references, comparator, coils, kit buffers) with the
* logic's outputs held by DC sources at nowla_top's logic ports (its kit buffers in between):
* 1. comparator offset: code 32, chop 0, cal_en 1 (the search's first trial). A differential
*    current Ioff from xb into xa (the force pins) moves v(xas) - v(xbs) at the comparator's
*    inputs (the sense lines from the load heads), behind the replica's own loads; each step
*    is a short transient from that operating point with one strobe from a kit buffer, as the
*    logic gives it, and 8 ns to decide. Bisection over -vrange..+vrange in 11 steps (25 uV):
*    the offset is the DC v(xas) - v(xbs) at which q flips (q = 1 above it).
* 2. trim search as rtl/nowla_cal.sv does it: 6-bit successive approximation from the MSB,
*    pass A (chop 0) keeps a trial bit when cmp = 0, pass B (chop 1) when cmp = 1; each
*    trial is an operating point, and cmp = 1 when its v(xas) - v(xbs) lies above the offset.
*    code = min(63, (code_a + code_b + 3) >> 1); clip when a pass ends at 0 or 63.
* 3. the state after done (final code, cal_en 0, chop 1, strobe low): the core's gm by a
*    100 MHz AC probe from the 50 ohm input, i_s = the current in Ls (v(s)/Z(Ls)) against
*    v(gi) - v(s).
* 4. Rref of this sample: a floating AC current between ga and gb (the two ends of the
*    rppd string in nowla_gmref) at 1 kHz: Rref = (v(gb) - v(ga))/i. The cascoded source
*    and sink at its ends are megohms; the reading is flat from DC to 1 MHz and falls by
*    1.7 % at 10 to 100 MHz, where the bias stacks shunt the ends (doc/mismatch.md).
.include mismatch_inc.spice

.param vrange = 25m       $ bisection range of the offset (12 sigma of the 2 mV budget)
.param i_slope = 10u      $ differential current for the slope of v(xas) - v(xbs)
.param f_gm = 100meg      $ gm probe: Cgs draws 0.1 % of the drain current at 100 MHz
.param f_rref = 1k        $ Rref probe
.csparam c_vdd = {vdd}
.csparam c_vrange = {vrange}
.csparam c_islope = {i_slope}
.csparam c_fgm = {f_gm}
.csparam c_frref = {f_rref}
.option method=gear noinit

Vdd vdd 0 {vdd}
Vss vss 0 0
* comparator strobe: low in every operating point; in the offset transients one edge at
* 2 ns from 50 ohm with 100 ps edges (the logic's strobe as its bridge drives it)
Vstb stb_s 0 pulse(0 {vdd} 2n 100p 100p 20n 50n)
Rstb stb_s p_strobe 50
Cstb p_strobe 0 5f
Ccmp cmp 0 5f
* held logic levels (0 or vdd), set by the control part
Vh_b0 p_b0 0 0
Vh_b1 p_b1 0 0
Vh_b2 p_b2 0 0
Vh_b3 p_b3 0 0
Vh_b4 p_b4 0 0
Vh_b5 p_b5 0 {vdd}
Vh_cal p_cal_en 0 {vdd}
Vh_chop p_chop 0 0
* RF ports: 50 ohm source (AC only for the gm probe) and 50 ohm load
Vrf rf_s 0 dc 0 ac 0
Rsrc rf_s rfin 50
Rload rfout 0 50
Xtop rfin rfout p_strobe p_b0 p_b1 p_b2 p_b3 p_b4 p_b5 p_cal_en p_chop cmp vdd vss nowla_top
* probes on nowla_top's nets (by their expanded names): offset injection (xb -> xa, the
* force pins; the comparator's inputs are the sense lines xas, xbs) and the Rref probe (ga -> gb)
* the SR latch holds either state with the strobe low: a guess for its output lets each
* operating point settle (one seed of 200 found none without it: doc/design_notes.md)
.nodeset v(cmp)=0
Ioff xtop.xb xtop.xa dc 0
Irr xtop.ga xtop.gb dc 0 ac 0

.control
set num_threads=1
* the search state lives in variables: a vector belongs to the plot in which it was made,
* and each analysis makes a new plot
let vh = c_vdd/2
set vh = "$&vh"
set vdd = "$&c_vdd"
set bad = 0

* ---- 1. comparator offset at code 32, chop 0, cal_en 1 ----
op
let vd = v(xtop.xas) - v(xtop.xbs)
let cm = (v(xtop.xas) + v(xtop.xbs))/2
set vd0 = "$&vd"
echo "cmp_cm_v = $&cm"
alter ioff dc = $&c_islope
op
let k = (v(xtop.xas) - v(xtop.xbs) - $vd0)/c_islope
set k = "$&k"
echo "offset_slope_ohm = $k"
if $k lt 100
  echo "offset_error: slope of v(xas) - v(xbs) against the injected current is $k ohm"
  set bad = 1
end
* the ends of the range must decide 0 (low end) and 1 (high end)
let lo = -c_vrange
let hi = c_vrange
set lo = "$&lo"
set hi = "$&hi"
let i = ($lo - $vd0)/$k
alter ioff dc = $&i
tran 10p 10n 0 100p
let q = v(cmp)[length(v(cmp))-1] gt $vh
echo "bisect vd=$lo q=$&q"
if q ne 0
  echo "offset_error: the comparator decides 1 at the low end of the range"
  set bad = 1
end
let i = ($hi - $vd0)/$k
alter ioff dc = $&i
tran 10p 10n 0 100p
let q = v(cmp)[length(v(cmp))-1] gt $vh
echo "bisect vd=$hi q=$&q"
if q ne 1
  echo "offset_error: the comparator decides 0 at the high end of the range"
  set bad = 1
end
repeat 11
  let i = (($lo + $hi)/2 - $vd0)/$k
  alter ioff dc = $&i
  tran 10p 10n 0 100p
  let vdm = v(xtop.xas)[0] - v(xtop.xbs)[0]
  let q = v(cmp)[length(v(cmp))-1] gt $vh
  echo "bisect vd=$&vdm q=$&q"
  if q eq 1
    set hi = "$&vdm"
  else
    set lo = "$&vdm"
  end
end
let vos = ($lo + $hi)/2
let vres = $hi - $lo
set vos = "$&vos"
echo "cmp_offset_v = $vos"
echo "cmp_offset_res_v = $&vres"
alter ioff dc = 0

* ---- 2. the trim search, pass A (chop 0) then pass B (chop 1) ----
foreach pass 0 1
  let hc = $pass*$vdd
  alter vh_chop dc = $&hc
  set base = 0
  foreach w 32 16 8 4 2 1
    let tc = $base + $w
    set tc = "$&tc"
    foreach bit 0 1 2 3 4 5
      let hb = (floor($tc/2^$bit) - 2*floor($tc/2^($bit+1)))*$vdd
      alter vh_b$bit dc = $&hb
    end
    op
    let vd = v(xtop.xas) - v(xtop.xbs)
    let dv = v(xtop.gb) - v(xtop.ga)
    let cmp = vd gt $vos
    echo "trial pass=$pass code=$tc vd=$&vd cmp=$&cmp dv=$&dv"
    let keep = cmp eq $pass
    if keep eq 1
      set base = $tc
    end
  end
  if $pass eq 0
    set code_a = $base
  else
    set code_b = $base
  end
end
let code = floor(($code_a + $code_b + 3)/2)
if code gt 63
  let code = 63
end
set code = "$&code"
let clip = (($code_a eq 0) + ($code_a eq 63) + ($code_b eq 0) + ($code_b eq 63)) gt 0
echo "code_a = $code_a"
echo "code_b = $code_b"
echo "code = $code"
echo "clip = $&clip"

* ---- 3. the state after done: final code, cal_en 0, chop 1; the core's gm at 100 MHz ----
foreach bit 0 1 2 3 4 5
  let hb = (floor($code/2^$bit) - 2*floor($code/2^($bit+1)))*$vdd
  alter vh_b$bit dc = $&hb
end
alter vh_cal dc = 0
alter vh_chop dc = $vdd
alter @vrf[acmag] = 1
ac lin 1 $&c_fgm $&c_fgm
let is = i(l.xtop.xls.l1)
let gm = real(is/(v(xtop.gi) - v(xtop.s)))
echo "gm_core_s = $&gm"

* ---- 4. Rref of this sample, at 1 kHz ----
alter @vrf[acmag] = 0
alter @irr[acmag] = 1
ac lin 1 $&c_frref $&c_frref
let rref = real(v(xtop.gb) - v(xtop.ga))
let rref_im = imag(v(xtop.gb) - v(xtop.ga))
echo "rref_ohm = $&rref"
echo "rref_imag_ohm = $&rref_im"
echo "deck_bad = $bad"
.endc
.end
