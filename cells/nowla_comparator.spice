* nowla_comparator: StrongARM latch with a NAND SR latch; q = 1 when v(inp) > v(inn) at the
* rising edge of clk (clk low: precharge, q held). Reasons: doc/datasheet.md.
* Ports: inp, inn (common mode 0.7 to 1.05 V, at least 0.2 V below vdd), clk (full swing,
* kit buffer), q (full swing, kit NAND2), vdd, vss.
.subckt nowla_comparator inp inn clk q vdd vss
* tail: narrow and long, low current density in the pair (high integration gain)
XMT  tail clk vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* input pair: 30 um2 each, sigma(dvt) 1.0 mv; l 0.5 um, 30 fingers of 2 um
XM1  xp inp tail vss sg13_lv_nmos w=60u l=0.5u ng=30
XM2  xn inn tail vss sg13_lv_nmos w=60u l=0.5u ng=30
* integration caps, ~100 ff each: longer integration, narrower noise bandwidth
XC1  xp vss cap_cmim w=8u l=8u
XC2  xn vss cap_cmim w=8u l=8u
* latch nmos: 16 um2 (sigma 1.4 mv before the integration gain divides it)
XM3  om op xp vss sg13_lv_nmos w=16u l=1u ng=8
XM4  op om xn vss sg13_lv_nmos w=16u l=1u ng=8
* latch pmos: act last, under 0.5 mv alone, so small and fast
XM5  om op vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
XM6  op om vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
* precharge to vdd (clk low): no memory of the last decision; minimum l
XMR1 om clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMR2 op clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMR3 xp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMR4 xn clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* buffers: equal loads on om and op whatever the sr latch holds
XBP omb om vdd vss sg13g2_buf_1
XBN opb op vdd vss sg13g2_buf_1
* nand sr latch (kit cells): om low sets q, op low resets, both high holds
XSR1 q  omb qb vdd vss sg13g2_nand2_1
XSR2 qb opb q  vdd vss sg13g2_nand2_1
.ends nowla_comparator
