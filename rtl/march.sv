// The March C- sequencer tests the macro's 32 words when start is high while it is idle or done,
// then raises done, with pass high if the last pass matched every read. A pass runs the six
// elements with the solid background (0x00/0xFF) and then the checkerboard (0x55/0xAA), one access
// a cycle, and carries each read's expected word and row down a pipeline to compare Q
// READ_LATENCY cycles after the macro's clock edge. If every failure of the first pass lies in one
// row, REPAIR_VALID and REPAIR_A report it, and with self_repair high the spare row is switched in
// for that row during a deselected cycle and a second pass runs. Until the sequencer applies a
// repair of its own, fuse_en and fuse_a pass through to RED_EN and RED_A, so a macro repaired by
// fuses is tested with its repair on.

`timescale 1ns / 1ps

module march #(
    parameter int READ_LATENCY = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       self_repair,
    input  logic       fuse_en,
    input  logic [3:0] fuse_a,
    output logic       CEN,
    output logic       WEN,
    output logic [4:0] A,
    output logic [7:0] D,
    input  logic [7:0] Q,
    output logic       RED_EN,
    output logic [3:0] RED_A,
    output logic       done,
    output logic       pass,
    output logic       REPAIR_VALID,
    output logic [3:0] REPAIR_A
);

    localparam int STAGES = READ_LATENCY + 1;
    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    typedef enum logic [1:0] {IDLE, RUN, DRAIN, FINISHED} state_t;

    state_t state;
    logic checkerboard;
    logic [2:0] element;
    logic [4:0] address;
    logic second_op;
    logic failed;

    // first pass's failures, and the repair once applied
    logic [3:0] failing_row;
    logic other_row;
    logic repaired;

    // one flag, one expected word and one row a stage, stage 0 beside the macro's input registers
    logic [STAGES-1:0] check_valid;
    logic [8*STAGES-1:0] check_data;
    logic [4*STAGES-1:0] check_row;

    // element table, one bit an element: w0, r0 w1, r1 w0, r0 w1, r1 w0, r0
    localparam logic [5:0] DESCENDING = 6'b011000;
    localparam logic [5:0] READ_ONE = 6'b010100;
    localparam logic [5:0] WRITE_ONE = 6'b001010;

    logic [2:0] next_element;
    logic descending;
    logic two_ops;
    logic read_op;
    logic read_inverted;
    logic write_inverted;
    logic begin_run;

    always_comb begin
        next_element = element + 3'd1;
        descending = DESCENDING[element];
        two_ops = element != 3'd0 && element != LAST_ELEMENT;
        read_op = element != 3'd0 && !second_op;
        read_inverted = READ_ONE[element];
        write_inverted = WRITE_ONE[element];
        begin_run = start && (state == IDLE || state == FINISHED);
    end

    // data background
    logic [7:0] background;
    logic [7:0] read_data;
    logic [7:0] write_data;

    always_comb begin
        background = checkerboard ? 8'h55 : 8'h00;
        read_data = read_inverted ? ~background : background;
        write_data = write_inverted ? ~background : background;
    end

    // end of word, element and run
    logic last_op;
    logic last_address;
    logic last_element;

    always_comb begin
        last_op = !two_ops || second_op;
        last_address = descending ? address == 5'd0 : address == 5'd31;
        last_element = element == LAST_ELEMENT && checkerboard;
    end

    // end of a pass, and the repair decision after the first
    logic drained;
    logic repairable;
    logic begin_repair;

    always_comb begin
        drained = state == DRAIN && check_valid == '0;
        repairable = failed & !other_row;
        begin_repair = drained && !repaired && self_repair && repairable;
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            checkerboard <= 1'b0;
            element <= 3'd0;
            address <= 5'd0;
            second_op <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (begin_run) begin
                        state <= RUN;
                        checkerboard <= 1'b0;
                        element <= 3'd0;
                        address <= 5'd0;
                        second_op <= 1'b0;
                    end
                end

                RUN: begin
                    if (!last_op) begin
                        second_op <= 1'b1;
                    end else begin
                        second_op <= 1'b0;
                        if (!last_address) begin
                            address <= descending ? address - 5'd1 : address + 5'd1;
                        end else if (last_element) begin
                            state <= DRAIN;
                        end else if (element == LAST_ELEMENT) begin
                            checkerboard <= 1'b1;
                            element <= 3'd0;
                            address <= 5'd0;
                        end else begin
                            element <= next_element;
                            address <= DESCENDING[next_element] ? 5'd31 : 5'd0;
                        end
                    end
                end

                DRAIN: begin
                    if (begin_repair) begin
                        state <= RUN;
                        checkerboard <= 1'b0;
                        element <= 3'd0;
                        address <= 5'd0;
                        second_op <= 1'b0;
                    end else if (drained) begin
                        state <= FINISHED;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // macro inputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            CEN <= 1'b1;
            WEN <= 1'b1;
            A <= 5'd0;
            D <= 8'h00;
        end else if (state == RUN) begin
            CEN <= 1'b0;
            WEN <= read_op;
            A <= address;
            D <= read_op ? 8'h00 : write_data;
        end else begin
            CEN <= 1'b1;
            WEN <= 1'b1;
        end
    end

    // expected data and comparison
    logic mismatch;
    logic [3:0] compared_row;

    assign mismatch = check_valid[STAGES-1] & (Q != check_data[8*STAGES-1 -: 8]);
    assign compared_row = check_row[4*STAGES-1 -: 4];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check_valid <= '0;
            check_data <= '0;
            check_row <= '0;
            failed <= 1'b0;
            failing_row <= 4'd0;
            other_row <= 1'b0;
        end else begin
            check_valid <= {check_valid[STAGES-2:0], state == RUN && read_op};
            check_data <= {check_data[8*STAGES-9:0], read_data};
            check_row <= {check_row[4*STAGES-5:0], address[4:1]};

            // An unknown Q must reach pass and REPAIR_VALID as X rather than count as a match,
            // so the mismatch is combined with logic operators and not tested in an if.
            if (begin_run) begin
                failed <= 1'b0;
                failing_row <= 4'd0;
                other_row <= 1'b0;
            end else if (begin_repair) begin
                failed <= 1'b0;
            end else begin
                failed <= failed | mismatch;
                if (!repaired) begin
                    failing_row <= failed ? failing_row : mismatch ? compared_row : failing_row;
                    other_row <= other_row | (mismatch & failed & (compared_row != failing_row));
                end
            end
        end
    end

    // Repair. RED_EN and RED_A move only at begin_run and at the end of the first pass's drain,
    // two edges at which the macro sees CEN high, so they change in a deselected cycle. The fuses
    // reach them through logic alone, so the macro keeps its fused repair while the sequencer is
    // held in reset, and our own repair stays on after done until the next start.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            repaired <= 1'b0;
            REPAIR_VALID <= 1'b0;
            REPAIR_A <= 4'd0;
        end else if (begin_run) begin
            repaired <= 1'b0;
            REPAIR_VALID <= 1'b0;
            REPAIR_A <= 4'd0;
        end else if (drained && !repaired) begin
            repaired <= begin_repair;
            REPAIR_VALID <= repairable;
            REPAIR_A <= repairable ? failing_row : 4'd0;
        end
    end

    assign RED_EN = repaired | fuse_en;
    assign RED_A = repaired ? REPAIR_A : fuse_a;

    // result
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done <= 1'b0;
            pass <= 1'b0;
        end else if (begin_repair) begin
            done <= 1'b0;
        end else if (drained) begin
            done <= 1'b1;
            pass <= !failed;
        end else if (begin_run) begin
            done <= 1'b0;
            pass <= 1'b0;
        end
    end

endmodule
