* nowla_comparator: StrongARM latch comparator with a NAND SR latch (hand-written)
*
* Judges the replica's drain difference during calibration. clk high = evaluate,
* clk low = precharge (reset). q = 1 when v(inp) > v(inn) at the rising edge of clk;
* the SR latch holds q while clk is low.
*
* Ports: inp, inn  inputs, common mode 0.7..1.05 V (replica drain nodes behind ~400 ohm)
*        clk       full-swing clock from a kit buffer (sg13g2_buf_1/2), 40 MHz
*        q         decision, full swing from a kit NAND2, drives one kit buffer input
*        vdd, vss  supply 1.08..1.32 V, ground
*
* Currents at tt (1.2 V, 27 C, 40 MHz): no static current; a decision draws a charge
* pulse of a few hundred uA peak that ends when the latch has regenerated.
*
* Nodes: tail (input pair sources), xp/xn (input pair drains), om/op (latch outputs,
* both precharged high; om falls when inp > inn), omb/opb (buffered), qb (SR latch
* complement).
*
* Offset budget (sigma, input-referred, target <= 2 mV): the pair gives
* sqrt(2)*3.9 mV.um/sqrt(W*L); the latch devices are divided by the gain of the
* integration phase. Values measured by benches/comparator/offset.sp.
.subckt nowla_comparator inp inn clk q vdd vss
* tail switch: short L for a fast, strong turn-on; W sets the integration current
XMT  tail clk vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* input pair: W*L = 19.2 um^2 each -> pair sigma(dVT) = sqrt(2)*3.9/sqrt(19.2) = 1.26 mV;
* L = 0.8 um keeps the 2 nm length mismatch (0.25 %) negligible; 12 fingers of 2 um
XM1  xp inp tail vss sg13_lv_nmos w=60u l=0.5u ng=30
XM2  xn inn tail vss sg13_lv_nmos w=60u l=0.5u ng=30
* cross-coupled NMOS of the latch: L = 0.2 um for speed with less dVT than minimum L
XM3  om op xp vss sg13_lv_nmos w=16u l=1u ng=8
XM4  op om xn vss sg13_lv_nmos w=16u l=1u ng=8
* cross-coupled PMOS of the latch: sized like the NMOS (PMOS dVT per area is lower)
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
* last decision (seen as hysteresis > 1 mV); both buffers sit in the same state during
* precharge, so om and op see equal loads whatever q holds
XBP omb om vdd vss sg13g2_buf_1
XBN opb op vdd vss sg13g2_buf_1
* NAND SR latch (kit cells): om low sets q, op low resets q; both high (precharge) holds
XSR1 q  omb qb vdd vss sg13g2_nand2_1
XSR2 qb opb q  vdd vss sg13g2_nand2_1
.ends nowla_comparator
