// Reset testbench: the sequencer's outputs must be known after reset with unknown inputs

`timescale 1ns / 1ps

module reset_tb;

    localparam int SAMPLES = 5;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'bx;
    logic [7:0] Q = 8'hxx;
    logic CEN;
    logic WEN;
    logic [4:0] A;
    logic [7:0] D;
    logic done;
    logic pass;

    // CEN, WEN, A, D, done, pass
    logic [16:0] outputs;
    logic [16:0] unknown = '0;

    always #10 clk = !clk;

    march #(.READ_LATENCY(1)) sequencer (
        .clk, .rst_n, .start, .CEN, .WEN, .A, .D, .Q, .done, .pass
    );

    assign outputs = {CEN, WEN, A, D, done, pass};

    // Q stays unknown throughout, as the macro's output is before its first read. Start must be
    // known once reset is released, so it is driven low then.
    initial begin
        repeat (4) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        start = 1'b0;

        #1;
        for (int sample = 0; sample < SAMPLES; sample++) begin
            for (int index = 0; index < 17; index++) begin
                if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                    unknown[index] = 1'b1;
                end
            end
            @(posedge clk);
            #1;
        end

        $display("outputs after reset: CEN %b WEN %b A %b D %b done %b pass %b", CEN, WEN, A, D, done, pass);
        $display("unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
