`timescale 1ns/1ps
// nowla_cal_cosim: bench wrapper of nowla_cal for ngspice d_cosim (Icarus, "ivlng").
// One input vector and one output vector, so that the node order in the deck is fixed:
// d_cosim maps the first node of a vector port to its most significant bit.
//   i[2:0]  = {clk, rst_n, cmp}
//   o[22:0] = {code[5:0], chop, cal_en, strobe, done, clip, code_a[5:0], code_b[5:0]}
// so in `a... [clk rst_n cmp] [o22 ... o0] model` the output nodes are, first to last:
//   code5 code4 code3 code2 code1 code0 chop cal_en strobe done clip
//   a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0
// (benches/nowla_logic.inc carries the same order). Not a product block: the product is
// rtl/nowla_cal.sv.
module nowla_cal_cosim (
    input  logic [2:0]  i,
    output logic [22:0] o
);
    logic [5:0] code, code_a, code_b;
    logic       chop, cal_en, strobe, done, clip;

    nowla_cal u_cal (
        .clk    (i[2]),
        .rst_n  (i[1]),
        .cmp    (i[0]),
        .code   (code),
        .chop   (chop),
        .cal_en (cal_en),
        .strobe (strobe),
        .done   (done),
        .clip   (clip),
        .code_a (code_a),
        .code_b (code_b)
    );

    assign o = {code, chop, cal_en, strobe, done, clip, code_a, code_b};
endmodule
