`timescale 1ns/1ps
// tb_nowla_cal: self-checking Icarus bench of rtl/nowla_cal.sv around a behavioural model
// of the calibration loop.
//
// Loop model (all in code units, kept as integer quarter-LSBs so that no rounding hides
// an off-by-one): the replica's gm follows the code, gm(code) = code, the target is T and
// the comparator's input-referred offset (with the replica's pair mismatch) is OFF. At each
// rising edge of strobe the comparator decides, 2 ns later, on
//     v = s * (code - T) + OFF,  s = +1 with chop = 0, -1 with chop = 1;  cmp = (v > 0)
// and its SR latch holds cmp while strobe is low. So in pass A cmp = 1 means "above
// target", in pass B "below target", with the same offset in both: the passes split by
// 2*OFF and the rounded mean cancels it.
//
// Reference (independent of the SAR): a pass ends at the largest code 0..63 whose trial
// bit would be kept, or 0 if there is none: pass A keeps c while c - T + OFF <= 0,
// pass B while T - c + OFF > 0. Final code = min(63, (A + B + 3) >> 1); clip if A or B is 0
// or 63.
//
// Checks, each counted in `checks` and, when it fails, in `failures` with a message:
//   - values during reset (code 32, chop 0, cal_en 1, strobe 0, done 0, clip 0, passes 0),
//     immediately after an asynchronous reset, also in the middle of a search
//   - the strobe pattern: high exactly at edges 4, 7, ..., 37 after reset release, one
//     clock each; chop 0 through edge 19 and 1 from edge 20; the code steady for the two
//     settling clocks before strobe and while strobe is high; every trial code = the pass's final upper bits, the bit under test set,
//     lower bits clear
//   - cal_en 1 from reset until done, 0 after; done at edge DONE_EDGE (and <= 64 clocks)
//   - code, code_a, code_b and clip against the reference
//   - everything holds for HOLD_CLOCKS clocks after done while cmp toggles
// reset_unknowns: output bits seen as x or z at any check from the first reset on,
// with every register starting at x (the simulator's default) before that reset.
//
// Prints `LOGIC name = value` lines and `LOGIC END`, read by benches/logic/run_logic.py.
module tb_nowla_cal;

    localparam integer DONE_EDGE   = 39;  // designed: 2 wait + 18 + 18 + 1 average (3 clocks a bit)
    localparam integer MAX_CLOCKS  = 64;  // specification's limit
    localparam integer HOLD_CLOCKS = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;   // not asserted at time 0: registers start at x
    logic       cmp;            // x until the model's first decision
    logic [5:0] code, code_a, code_b;
    logic       chop, cal_en, strobe, done, clip;

    nowla_cal dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .chop(chop), .cal_en(cal_en),
        .strobe(strobe), .done(done), .clip(clip), .code_a(code_a), .code_b(code_b)
    );

    always #12.5 clk = ~clk;    // 40 MHz

    // ---------------- loop model ----------------
    integer t4   = 0;    // target, quarter LSBs
    integer off4 = 0;    // offset, quarter LSBs
    logic   scramble = 1'b0;   // after done: toggle cmp every clock to prove the hold
    integer seed = 12345;

    function automatic logic decide(input integer c, input logic ch,
                                    input integer t, input integer o);
        integer v;
        v = (ch ? -1 : 1) * (4 * c - t) + o;
        return (v > 0);
    endfunction

    always @(posedge strobe) begin
        #2 cmp = decide(code, chop, t4, off4);
    end

    always @(negedge clk) begin
        if (scramble) cmp = $random(seed);
    end

    // ---------------- reference ----------------
    function automatic integer ref_pass(input logic ch, input integer t, input integer o);
        integer c, r;
        r = 0;
        for (c = 0; c < 64; c = c + 1) begin
            if (ch ? (decide(c, 1'b1, t, o) == 1'b1) : (decide(c, 1'b0, t, o) == 1'b0))
                r = c;
        end
        return r;
    endfunction

    // ---------------- bookkeeping ----------------
    integer checks = 0;
    integer failures = 0;
    integer done_max = 0;
    logic [22:0] unknown_seen = '0;   // one flag per output bit
    logic        reset_seen = 1'b0;

    function automatic logic [22:0] outs();
        return {code, chop, cal_en, strobe, done, clip, code_a, code_b};
    endfunction

    task automatic check(input logic ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL t=%0t: %s", $time, what);
        end
    endtask

    // Record every output bit that is x or z (only counted once a reset has been seen).
    task automatic note_unknowns();
        logic [22:0] o;
        integer k;
        o = outs();
        if (reset_seen)
            for (k = 0; k < 23; k = k + 1)
                if (o[k] === 1'bx || o[k] === 1'bz) unknown_seen[k] = 1'b1;
    endtask

    task automatic check_reset_values(input string where);
        note_unknowns();
        check(code === 6'd32 && chop === 1'b0 && cal_en === 1'b1 && strobe === 1'b0 &&
              done === 1'b0 && clip === 1'b0 && code_a === 6'd0 && code_b === 6'd0,
              $sformatf("%s: reset values, got code=%b chop=%b cal_en=%b strobe=%b done=%b clip=%b a=%b b=%b",
                        where, code, chop, cal_en, strobe, done, clip, code_a, code_b));
    endtask

    // Assert reset away from a clock edge, check the values at once and after two edges.
    task automatic do_reset(input string where);
        @(negedge clk); #3;
        rst_n = 1'b0;
        reset_seen = 1'b1;
        #1 check_reset_values({where, " (asynchronous)"});
        @(posedge clk); #1 check_reset_values({where, " (held, 1st edge)"});
        @(posedge clk); #1 check_reset_values({where, " (held, 2nd edge)"});
        @(negedge clk); #4;
        rst_n = 1'b1;
        #1 check_reset_values({where, " (released)"});
    endtask

    // One whole calibration from a reset; stop_at > 0 aborts after that many edges
    // (for the reset-in-the-middle test: the caller then resets again).
    task automatic run_case(input integer t, input integer o, input string name,
                            input integer stop_at);
        integer ra, rb, rcode, n, k, nstrobe, done_edge, bit_k;
        logic   rclip, pass_b;
        logic [5:0] prev_code, prev2_code, trial;
        logic       prev_chop, prev2_chop;
        logic [22:0] held;
        t4 = t; off4 = o; scramble = 1'b0;
        ra = ref_pass(1'b0, t, o);
        rb = ref_pass(1'b1, t, o);
        rcode = (ra + rb + 3) >> 1;
        if (rcode > 63) rcode = 63;
        rclip = (ra == 0) || (ra == 63) || (rb == 0) || (rb == 63);
        do_reset(name);
        prev_code = code; prev_chop = chop; prev2_code = code; prev2_chop = chop;
        nstrobe = 0; done_edge = 0;
        for (n = 1; n <= MAX_CLOCKS + 4 && done_edge == 0; n = n + 1) begin
            @(posedge clk); #1;
            note_unknowns();
            if (stop_at > 0 && n == stop_at) begin
                $display("note: %s stopped at edge %0d for a second reset", name, n);
                return;
            end
            if (done === 1'b1) begin
                done_edge = n;
            end else begin
                // strobe pattern and chop sequencing while searching
                check(strobe === ((n >= 4 && n <= 37 && (n % 3) == 1) ? 1'b1 : 1'b0),
                      $sformatf("%s: strobe=%b at edge %0d", name, strobe, n));
                check(chop === ((n >= 20) ? 1'b1 : 1'b0),
                      $sformatf("%s: chop=%b at edge %0d", name, chop, n));
                check(cal_en === 1'b1, $sformatf("%s: cal_en=%b before done (edge %0d)", name, cal_en, n));
                check(clip === 1'b0, $sformatf("%s: clip=%b before done (edge %0d)", name, clip, n));
                if (strobe === 1'b1) begin
                    // the trial code was applied two clocks before and stays during strobe
                    check(code === prev_code && chop === prev_chop &&
                          code === prev2_code && chop === prev2_chop,
                          $sformatf("%s: code/chop moved as strobe rose (edge %0d)", name, n));
                    pass_b = (nstrobe >= 6);
                    bit_k = 5 - (nstrobe % 6);
                    trial = ((pass_b ? rb : ra) & ~((1 << (bit_k + 1)) - 1)) | (1 << bit_k);
                    check(code === trial,
                          $sformatf("%s: trial code %0d, expected %0d (pass %s, bit %0d)",
                                    name, code, trial, pass_b ? "B" : "A", bit_k));
                    nstrobe = nstrobe + 1;
                end
                // the passes' results appear when each pass ends
                if (n >= 20) check(code_a === ra[5:0],
                                   $sformatf("%s: code_a=%0d after pass A, expected %0d", name, code_a, ra));
            end
            prev2_code = prev_code; prev2_chop = prev_chop;
            prev_code = code; prev_chop = chop;
        end
        if (done_edge > done_max) done_max = done_edge;
        check(done_edge != 0 && done_edge <= MAX_CLOCKS,
              $sformatf("%s: done after %0d edges (limit %0d)", name, done_edge, MAX_CLOCKS));
        check(done_edge == DONE_EDGE,
              $sformatf("%s: done at edge %0d, designed %0d", name, done_edge, DONE_EDGE));
        check(nstrobe == 12, $sformatf("%s: %0d strobes, expected 12", name, nstrobe));
        check(code_a === ra[5:0], $sformatf("%s: code_a=%0d expected %0d", name, code_a, ra));
        check(code_b === rb[5:0], $sformatf("%s: code_b=%0d expected %0d", name, code_b, rb));
        check(code === rcode[5:0], $sformatf("%s: code=%0d expected %0d", name, code, rcode));
        check(clip === rclip, $sformatf("%s: clip=%b expected %b", name, clip, rclip));
        check(cal_en === 1'b0 && strobe === 1'b0,
              $sformatf("%s: after done cal_en=%b strobe=%b", name, cal_en, strobe));
        $display("case %-24s T=%6.2f off=%6.2f  A=%2d B=%2d code=%2d clip=%b  (ref %2d %2d %2d %b) done@%0d",
                 name, t / 4.0, o / 4.0, code_a, code_b, code, clip, ra, rb, rcode, rclip, done_edge);
        // hold: nothing moves after done, whatever cmp does
        held = outs();
        scramble = 1'b1;
        for (k = 0; k < HOLD_CLOCKS; k = k + 1) begin
            @(posedge clk); #1;
            note_unknowns();
            check(outs() === held, $sformatf("%s: outputs moved %0d clocks after done", name, k + 1));
        end
        scramble = 1'b0;
    endtask

    integer j, rt, ro;
    initial begin
        // registers start at x; clock a few edges with reset not yet asserted
        repeat (3) @(posedge clk);

        // directed cases: target and offset in LSB (x4)
        run_case(  82,   0, "mid, no offset",          0);  // 20.5
        run_case(  82,  12, "offset +3",               0);
        run_case(  82, -12, "offset -3",               0);
        run_case( 161,  10, "offset +2.5",             0);  // 40.25
        run_case( 161, -10, "offset -2.5",             0);
        run_case( 128,   0, "exactly 32",              0);
        run_case( 127,   0, "31.75",                   0);
        run_case(  82,  40, "offset +10",              0);
        run_case(  82, -40, "offset -10",              0);
        run_case(   2,   0, "target 0.5 (code 0)",     0);
        run_case( -12,   0, "target below range",      0);
        run_case( 254,   0, "target 63.5 (code 63)",   0);
        run_case( 280,   0, "target above range",      0);
        run_case( 250,  12, "B clips high",            0);  // 62.5, +3: A 59, B 63
        run_case(   6, -12, "B clips low",             0);  // 1.5, -3: A 4, B 0
        run_case(   6,  12, "A clips low",             0);  // 1.5, +3: A 0, B 4
        run_case( 250, -12, "A clips high",            0);
        // second reset in the middle of a search, in each pass, then a full run
        run_case( 200,   8, "reset in pass A",         9);
        run_case(  60,  -8, "after reset in pass A",   0);
        run_case( 200,   8, "reset in pass B",        29);
        run_case( 170,  -6, "after reset in pass B",   0);
        run_case( 100,   4, "reset at the average",   38);
        run_case( 100,   4, "after reset at average",  0);
        // random targets and offsets, fixed seed
        for (j = 0; j < 24; j = j + 1) begin
            rt = -8 + ({$random(seed)} % 280);   // -2 .. 68 LSB
            ro = -24 + ({$random(seed)} % 49);   // -6 .. +6 LSB
            run_case(rt, ro, $sformatf("random %0d", j), 0);
        end

        $display("LOGIC checks = %0d", checks);
        $display("LOGIC failures = %0d", failures);
        $display("LOGIC reset_unknowns = %0d", $countones(unknown_seen));
        $display("LOGIC done_clocks = %0d", done_max);
        $display("LOGIC END");
        $finish;
    end

    // Watchdog: a hung search must still end the run (the runner then finds no END).
    initial begin
        #1ms;
        $display("FAIL: watchdog");
        $finish;
    end

endmodule
