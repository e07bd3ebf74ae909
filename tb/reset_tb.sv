// Reset testbench: the sequencer's outputs must be known after reset with unknown inputs

`timescale 1ns / 1ps

module reset_tb;

    localparam int SAMPLES = 5;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'bx;
    logic self_repair = 1'bx;
    logic fuse_en = 1'bx;
    logic [3:0] fuse_a = 4'hx;
    logic [7:0] Q = 8'hxx;
    logic CEN;
    logic WEN;
    logic [4:0] A;
    logic [7:0] D;
    logic RED_EN;
    logic [3:0] RED_A;
    logic done;
    logic pass;
    logic REPAIR_VALID;
    logic [3:0] REPAIR_A;

    // CEN, WEN, A, D, RED_EN, RED_A, done, pass, REPAIR_VALID, REPAIR_A
    localparam int BITS = 27;
    logic [BITS-1:0] outputs;
    logic [BITS-1:0] unknown = '0;

    always #10 clk = !clk;

    march #(.READ_LATENCY(1)) sequencer (
        .clk, .rst_n, .start, .self_repair, .fuse_en, .fuse_a,
        .CEN, .WEN, .A, .D, .Q, .RED_EN, .RED_A, .done, .pass, .REPAIR_VALID, .REPAIR_A
    );

    assign outputs = {CEN, WEN, A, D, RED_EN, RED_A, done, pass, REPAIR_VALID, REPAIR_A};

    // Q stays unknown throughout, as the macro's output is before its first read. Start, the
    // repair mode and the fuses must be known once reset is released, so they are driven then.
    // fuse_en is driven low so that RED_EN shows the sequencer's own repair flag, and fuse_a
    // differs from every bit of REPAIR_A's reset value, so that an unknown flag shows on RED_A.
    initial begin
        repeat (4) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        start = 1'b0;
        self_repair = 1'b1;
        fuse_en = 1'b0;
        fuse_a = 4'b1111;

        #1;
        for (int sample = 0; sample < SAMPLES; sample++) begin
            for (int index = 0; index < BITS; index++) begin
                if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                    unknown[index] = 1'b1;
                end
            end
            @(posedge clk);
            #1;
        end

        $display("outputs after reset: CEN %b WEN %b A %b D %b RED_EN %b RED_A %b done %b pass %b REPAIR_VALID %b REPAIR_A %b",
                 CEN, WEN, A, D, RED_EN, RED_A, done, pass, REPAIR_VALID, REPAIR_A);
        $display("unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
