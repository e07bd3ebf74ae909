// March C- testbench: the sequencer against a good macro model and one model for each planted cell or decoder fault

`timescale 1ns / 1ps

module march_case #(
    parameter int INDEX = 0,
    parameter NAME = "good",
    parameter bit EXPECT_PASS = 1'b1,
    parameter FAULT = "none",
    parameter int FAULT_WORD = 0,
    parameter int FAULT_BIT = 0,
    parameter bit FAULT_VALUE = 1'b0,
    parameter int AGGRESSOR_WORD = 0,
    parameter int AGGRESSOR_BIT = 0,
    parameter bit AGGRESSOR_RISE = 1'b1,
    parameter int FAULTY_ADDRESS = 0,
    parameter int SECOND_WORD = -1,
    parameter int SECOND_BIT = 0,
    parameter bit SELF_REPAIR = 1'b0,
    parameter bit FUSE_EN = 1'b0,
    parameter logic [3:0] FUSE_A = 4'd0,
    parameter bit CHECK_REPAIR = 1'b0,
    parameter bit EXPECT_VALID = 1'b0,
    parameter logic [3:0] EXPECT_ROW = 4'd0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic report,
    output logic finished,
    output logic wrong
);

    logic CEN;
    logic WEN;
    logic [4:0] A;
    logic [7:0] D;
    logic [7:0] Q;
    logic RED_EN;
    logic [3:0] RED_A;
    logic done;
    logic pass;
    logic REPAIR_VALID;
    logic [3:0] REPAIR_A;
    int cycles = 0;

    march #(.READ_LATENCY(1)) sequencer (
        .clk, .rst_n, .start, .self_repair(SELF_REPAIR), .fuse_en(FUSE_EN), .fuse_a(FUSE_A),
        .CEN, .WEN, .A, .D, .Q, .RED_EN, .RED_A, .done, .pass, .REPAIR_VALID, .REPAIR_A
    );

    ullvar_behav #(
        .FAULT(FAULT),
        .FAULT_WORD(FAULT_WORD),
        .FAULT_BIT(FAULT_BIT),
        .FAULT_VALUE(FAULT_VALUE),
        .AGGRESSOR_WORD(AGGRESSOR_WORD),
        .AGGRESSOR_BIT(AGGRESSOR_BIT),
        .AGGRESSOR_RISE(AGGRESSOR_RISE),
        .FAULTY_ADDRESS(FAULTY_ADDRESS),
        .SECOND_WORD(SECOND_WORD),
        .SECOND_BIT(SECOND_BIT)
    ) macro (
        .CLK(clk), .CEN, .WEN, .A, .D, .Q, .NBL_EN(1'b1), .RED_EN, .RED_A
    );

    // cycles from the start pulse to done
    always @(posedge clk) begin
        if (start) begin
            cycles <= 1;
        end else if (cycles > 0 && done !== 1'b1) begin
            cycles <= cycles + 1;
        end
    end

    assign finished = done === 1'b1;
    assign wrong = !(done === 1'b1 && pass === EXPECT_PASS
                     && (!CHECK_REPAIR || (REPAIR_VALID === EXPECT_VALID && REPAIR_A === EXPECT_ROW)));

    // one line a case, in index order
    always @(posedge report) begin
        #(INDEX);
        if (CHECK_REPAIR) begin
            $write("case %-32s expect %b %b %2d  done %b  pass %b  repair %b %2d  cycles %0d", NAME,
                   EXPECT_PASS, EXPECT_VALID, EXPECT_ROW, done, pass, REPAIR_VALID, REPAIR_A, cycles);
        end else begin
            $write("case %-32s expect %b  done %b  pass %b  cycles %0d", NAME, EXPECT_PASS, done, pass, cycles);
        end
        if (wrong) begin
            $display("  WRONG");
        end else begin
            $display("");
        end
    end

endmodule


module march_tb;

    localparam int CASES = 45;
    localparam int MAX_CYCLES = 2000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic report = 1'b0;
    logic [CASES-1:0] finished;
    logic [CASES-1:0] wrong;
    int cycle = 0;

    always #10 clk = !clk;

    // Cases. Values are the stuck-at value, the value a write can't reach (transition), the forced
    // value (coupling_force) or the word a missing word reads as (no_word).
    // Case 20 is caught only by the descending r0,w1 element: its aggressor rises below a victim
    // that holds 1 only there, and both bits are odd, so the checkerboard doesn't turn it into
    // a case for the descending r1,w0 element. Cases 25 and 26 need the checkerboard, because
    // the solid background writes both bits of a word the same way.
`define CASE(index, name, expect, fault, word, bit_, value, aggressor_word, aggressor_bit, rise, address) \
    march_case #( \
        .INDEX(index), .NAME(name), .EXPECT_PASS(expect), .FAULT(fault), \
        .FAULT_WORD(word), .FAULT_BIT(bit_), .FAULT_VALUE(value), \
        .AGGRESSOR_WORD(aggressor_word), .AGGRESSOR_BIT(aggressor_bit), .AGGRESSOR_RISE(rise), \
        .FAULTY_ADDRESS(address) \
    ) case_``index ( \
        .clk, .rst_n, .start, .report, .finished(finished[index]), .wrong(wrong[index]) \
    );

    //     index  name                           expect  fault              word bit val  aggressor rise address
    `CASE( 0, "good",                               1, "none",              0, 0, 0,    0, 0, 1,  0)
    `CASE( 1, "stuck_w0_b0_at0",                    0, "stuck",             0, 0, 0,    0, 0, 1,  0)
    `CASE( 2, "stuck_w0_b0_at1",                    0, "stuck",             0, 0, 1,    0, 0, 1,  0)
    `CASE( 3, "stuck_w31_b7_at0",                   0, "stuck",            31, 7, 0,    0, 0, 1,  0)
    `CASE( 4, "stuck_w31_b7_at1",                   0, "stuck",            31, 7, 1,    0, 0, 1,  0)
    `CASE( 5, "stuck_w14_b3_at1",                   0, "stuck",            14, 3, 1,    0, 0, 1,  0)
    `CASE( 6, "transition_w0_b7_no_rise",           0, "transition",        0, 7, 1,    0, 0, 1,  0)
    `CASE( 7, "transition_w0_b7_no_fall",           0, "transition",        0, 7, 0,    0, 0, 1,  0)
    `CASE( 8, "transition_w31_b0_no_rise",          0, "transition",       31, 0, 1,    0, 0, 1,  0)
    `CASE( 9, "transition_w31_b0_no_fall",          0, "transition",       31, 0, 0,    0, 0, 1,  0)
    `CASE(10, "invert_w2_b0_rise_w29_b7",           0, "coupling_invert",  29, 7, 0,    2, 0, 1,  0)
    `CASE(11, "invert_w2_b0_fall_w29_b7",           0, "coupling_invert",  29, 7, 0,    2, 0, 0,  0)
    `CASE(12, "invert_w30_b7_rise_w1_b0",           0, "coupling_invert",   1, 0, 0,   30, 7, 1,  0)
    `CASE(13, "invert_w30_b7_fall_w1_b0",           0, "coupling_invert",   1, 0, 0,   30, 7, 0,  0)
    `CASE(14, "force_w1_b0_rise_w30_b7_to1",        0, "coupling_force",   30, 7, 1,    1, 0, 1,  0)
    `CASE(15, "force_w1_b0_fall_w30_b7_to0",        0, "coupling_force",   30, 7, 0,    1, 0, 0,  0)
    `CASE(16, "force_w1_b0_fall_w30_b7_to1",        0, "coupling_force",   30, 7, 1,    1, 0, 0,  0)
    `CASE(17, "force_w30_b7_rise_w1_b0_to0",        0, "coupling_force",    1, 0, 0,   30, 7, 1,  0)
    `CASE(18, "force_w30_b7_rise_w1_b0_to1",        0, "coupling_force",    1, 0, 1,   30, 7, 1,  0)
    `CASE(19, "force_w30_b7_fall_w1_b0_to0",        0, "coupling_force",    1, 0, 0,   30, 7, 0,  0)
    `CASE(20, "force_w1_b1_rise_w30_b7_to0",        0, "coupling_force",   30, 7, 0,    1, 1, 1,  0)
    `CASE(21, "force_w30_b7_fall_w1_b0_to1",        0, "coupling_force",    1, 0, 1,   30, 7, 0,  0)
    `CASE(22, "force_w0_b0_rise_w31_b0_to0",        0, "coupling_force",   31, 0, 0,    0, 0, 1,  0)
    `CASE(23, "force_w31_b7_fall_w0_b7_to1",        0, "coupling_force",    0, 7, 1,   31, 7, 0,  0)
    `CASE(24, "force_w16_b7_rise_w15_b7_to0",       0, "coupling_force",   15, 7, 0,   16, 7, 1,  0)
    `CASE(25, "force_w5_b0_rise_w5_b1_to1",         0, "coupling_force",    5, 1, 1,    5, 0, 1,  0)
    `CASE(26, "force_w26_b7_fall_w26_b6_to0",       0, "coupling_force",   26, 6, 0,   26, 7, 0,  0)
    `CASE(27, "alias_a3_w5",                        0, "alias",             5, 0, 0,    0, 0, 1,  3)
    `CASE(28, "alias_a30_w2",                       0, "alias",             2, 0, 0,    0, 0, 1, 30)
    `CASE(29, "no_word_a0_reads_00",                0, "no_word",           0, 0, 0,    0, 0, 1,  0)
    `CASE(30, "no_word_a31_reads_ff",               0, "no_word",           0, 0, 1,    0, 0, 1, 31)

`undef CASE

    // The cases above run with self_repair low, so the sequencer stops after the first pass as it
    // did before the spare row. The repair cases also check REPAIR_VALID and REPAIR_A. Words 32
    // and 33 are the spare row's, and the second cell takes the first one's fault kind and value.
    // The repaired rows include 3 and 5 (0011 and 0101), which between them expose a swap of any
    // two bits of REPAIR_A or RED_A.
`define REPAIR_CASE(index, name, expect, valid, row, self_repair, fuse_en, fuse_a, fault, word, bit_, value, second_word, second_bit, aggressor_word, aggressor_bit, rise, address) \
    march_case #( \
        .INDEX(index), .NAME(name), .EXPECT_PASS(expect), .FAULT(fault), \
        .FAULT_WORD(word), .FAULT_BIT(bit_), .FAULT_VALUE(value), \
        .AGGRESSOR_WORD(aggressor_word), .AGGRESSOR_BIT(aggressor_bit), .AGGRESSOR_RISE(rise), \
        .FAULTY_ADDRESS(address), .SECOND_WORD(second_word), .SECOND_BIT(second_bit), \
        .SELF_REPAIR(self_repair), .FUSE_EN(fuse_en), .FUSE_A(fuse_a), \
        .CHECK_REPAIR(1'b1), .EXPECT_VALID(valid), .EXPECT_ROW(row) \
    ) case_``index ( \
        .clk, .rst_n, .start, .report, .finished(finished[index]), .wrong(wrong[index]) \
    );

    //        index  name                                pass valid row self fuse   fault             word bit val second aggressor rise address
    `REPAIR_CASE(31, "repair_good",                        1, 0,  0,   1,   0,  0,  "none",              0, 0, 0,   -1, 0,   0, 0, 1,  0)
    `REPAIR_CASE(32, "repair_stuck_w7_b2_at1",             1, 1,  3,   1,   0,  0,  "stuck",             7, 2, 1,   -1, 0,   0, 0, 1,  0)
    `REPAIR_CASE(33, "repair_transition_w10_b5_no_fall",   1, 1,  5,   1,   0,  0,  "transition",       10, 5, 0,   -1, 0,   0, 0, 1,  0)
    `REPAIR_CASE(34, "repair_force_w24_b0_w25_b6_to1",     1, 1, 12,   1,   0,  0,  "coupling_force",   25, 6, 1,   -1, 0,  24, 0, 1,  0)
    `REPAIR_CASE(35, "repair_force_w2_b0_w21_b3_to1",      1, 1, 10,   1,   0,  0,  "coupling_force",   21, 3, 1,   -1, 0,   2, 0, 1,  0)
    `REPAIR_CASE(36, "two_rows_stuck_w6_b1_w19_b4_at0",    0, 0,  0,   1,   0,  0,  "stuck",             6, 1, 0,   19, 4,   0, 0, 1,  0)
    `REPAIR_CASE(37, "two_rows_transition_w0_w31",         0, 0,  0,   1,   0,  0,  "transition",        0, 7, 1,   31, 0,   0, 0, 1,  0)
    `REPAIR_CASE(38, "two_rows_alias_a3_w5",               0, 0,  0,   1,   0,  0,  "alias",             5, 0, 0,   -1, 0,   0, 0, 1,  3)
    `REPAIR_CASE(39, "spare_stuck_w32_b0_at1_unused",      1, 0,  0,   1,   0,  0,  "stuck",            32, 0, 1,   -1, 0,   0, 0, 1,  0)
    `REPAIR_CASE(40, "stuck_w11_b6_spare_w33_b1_at0",      0, 1,  5,   1,   0,  0,  "stuck",            11, 6, 0,   33, 1,   0, 0, 1,  0)
    `REPAIR_CASE(41, "fuse_row9_good",                     1, 0,  0,   1,   1,  9,  "none",              0, 0, 0,   -1, 0,   0, 0, 1,  0)
    `REPAIR_CASE(42, "fuse_row9_hides_stuck_w18_b3_at1",   1, 0,  0,   1,   1,  9,  "stuck",            18, 3, 1,   -1, 0,   0, 0, 1,  0)
    `REPAIR_CASE(43, "fuse_row6_spare_stuck_w32_b7_at0",   0, 1,  6,   1,   1,  6,  "stuck",            32, 7, 0,   -1, 0,   0, 0, 1,  0)
    `REPAIR_CASE(44, "test_only_stuck_w7_b2_at1",          0, 1,  3,   0,   0,  0,  "stuck",             7, 2, 1,   -1, 0,   0, 0, 1,  0)

`undef REPAIR_CASE

    initial begin
        int failures;

        // reset, then one start pulse
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        repeat (2) @(posedge clk);
        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;

        // run until every sequencer is done, within the cycle bound
        while (finished !== '1 && cycle < MAX_CYCLES) begin
            @(posedge clk);
            cycle++;
        end
        repeat (2) @(posedge clk);

        report = 1'b1;
        #(CASES + 1);
        failures = $countones(wrong);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
