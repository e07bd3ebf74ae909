// The March C- sequencer tests the macro's 32 words when start is high while it is idle or done.
// It runs the six elements once with the solid background (0x00/0xFF) and once with the
// checkerboard (0x55/0xAA), one access a cycle, and carries each read's expected word down a
// pipeline to compare Q READ_LATENCY cycles after the macro's clock edge. Once the last read is
// compared, done is raised and pass tells whether every read matched.

`timescale 1ns / 1ps

module march #(
    parameter int READ_LATENCY = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       CEN,
    output logic       WEN,
    output logic [4:0] A,
    output logic [7:0] D,
    input  logic [7:0] Q,
    output logic       done,
    output logic       pass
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

    // one flag and one expected word a stage, stage 0 beside the macro's input registers
    logic [STAGES-1:0] check_valid;
    logic [8*STAGES-1:0] check_data;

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
                    if (check_valid == '0) begin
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
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check_valid <= '0;
            check_data <= '0;
            failed <= 1'b0;
        end else begin
            check_valid <= {check_valid[STAGES-2:0], state == RUN && read_op};
            check_data <= {check_data[8*STAGES-9:0], read_data};

            // An unknown Q must reach pass as X rather than count as a match, so the
            // mismatch is ORed in and not tested in an if.
            if (begin_run) begin
                failed <= 1'b0;
            end else begin
                failed <= failed | (check_valid[STAGES-1] & (Q != check_data[8*STAGES-1 -: 8]));
            end
        end
    end

    // result
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done <= 1'b0;
            pass <= 1'b0;
        end else if (state == DRAIN && check_valid == '0) begin
            done <= 1'b1;
            pass <= !failed;
        end else if (begin_run) begin
            done <= 1'b0;
            pass <= 1'b0;
        end
    end

endmodule
