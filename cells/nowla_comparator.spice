* nowla_comparator: StrongARM latch comparator with a NAND SR latch (hand-written)
*
* Judges the replica's drain difference during calibration. clk high = evaluate,
* clk low = precharge (reset). q = 1 when v(inp) > v(inn) at the rising edge of clk;
* the SR latch holds q while clk is low.
*
* Ports: inp, inn  inputs, common mode 0.7..1.05 V and at least 0.2 V below vdd
*                  (replica drain nodes behind ~400 ohm)
*        clk       full-swing clock from a kit buffer (sg13g2_buf_1/2), 40 MHz
*        q         decision, full swing from a kit NAND2, drives one kit buffer input
*        vdd, vss  supply 1.08..1.32 V, ground
*
* Currents: no static current. At tt (1.2 V, 27 C) and a 40 MHz clock the average
* supply current is about 44 uA, counting the kit clock buffer and q's load buffer
* (benches/comparator/decision.sp, idd_ua).
*
* Nodes: tail (input pair sources), xp/xn (input pair drains), om/op (latch outputs,
* both precharged high; om falls when inp > inn), omb/opb (buffered), qb (SR latch
* complement).
*
* Offset (sigma, input-referred, target <= 2 mV): the pair gives
* sqrt(2)*3.9 mV.um/sqrt(W*L) = 1.0 mV; the latch devices count divided by the gain of
* the integration phase, about (gm/ID of the pair) x (the drop of xp/xn before the latch
* NMOS conduct). That gain falls when the input common mode comes near vdd (the pair
* leaves saturation before the latch takes over), hence the 0.2 V below vdd above.
* Measured by benches/comparator/offset.sp (mismatch samples).
.subckt nowla_comparator inp inn clk q vdd vss
* tail: a narrow, long device that limits the current, so the pair runs at low current
* density (high gm/ID, hence a high integration gain against the latch's mismatch)
XMT  tail clk vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* input pair: W*L = 30 um^2 each -> pair sigma(dVT) = sqrt(2)*3.9/sqrt(30) = 1.0 mV;
* W/L = 120 for moderate inversion; L = 0.5 um keeps the 2 nm length mismatch small;
* 30 fingers of 2 um
XM1  xp inp tail vss sg13_lv_nmos w=60u l=0.5u ng=30
XM2  xn inn tail vss sg13_lv_nmos w=60u l=0.5u ng=30
* integration capacitors on the pair drains (kit MIM, ~100 fF each): they lengthen the
* integration of the input before the latch NMOS conduct, which narrows the noise
* bandwidth (input noise ~ 1/sqrt(integration time)); MIM matching adds little offset
XC1  xp vss cap_cmim w=8u l=8u
XC2  xn vss cap_cmim w=8u l=8u
* cross-coupled NMOS of the latch: W*L = 16 um^2 (dVT sigma 1.4 mV for the pair before
* the integration gain divides it); first designs with 0.8 um^2 gave 4..10 mV of offset
XM3  om op xp vss sg13_lv_nmos w=16u l=1u ng=8
XM4  op om xn vss sg13_lv_nmos w=16u l=1u ng=8
* cross-coupled PMOS of the latch: they act last, in the regeneration; measured alone
* their mismatch gave < 0.5 mV sigma, so they stay small and fast
XM5  om op vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
XM6  op om vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
* precharge switches (clk low): outputs and pair drains to vdd, so no memory of the
* last decision; minimum L, small W, they only have to reset within half a period
XMR1 om clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMR2 op clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMR3 xp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMR4 xn clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* buffers between the latch and the SR latch: a NAND input's capacitance depends on the
* state of its other input (q or qb), which would load om and op unequally and favour the
* last decision (seen in simulation: a -1 mV input still gave q = 1 after a 1);
* both buffers sit in the same state during precharge, so om and op see equal loads
XBP omb om vdd vss sg13g2_buf_1
XBN opb op vdd vss sg13g2_buf_1
* NAND SR latch (kit cells): om low sets q, op low resets q; both high (precharge) holds
XSR1 q  omb qb vdd vss sg13g2_nand2_1
XSR2 qb opb q  vdd vss sg13g2_nand2_1
.ends nowla_comparator
