// Behavioural model of the Ullvar macro for logic testbenches, with one optional cell or decoder fault

`timescale 1ns / 1ps

module ullvar_behav #(
    // ACCESS_NS is the Python model's read access at the slow corner (ss, 1.40 V, -40 C), 3.88 ns
    // in the model testbench of the CI run of commit 4febeb5 (the transistor read gave 3.83 ns). The
    // sequencer's READ_LATENCY is this time rounded up to whole 20 ns cycles.
    parameter real ACCESS_NS = 3.88,

    // Fault kinds: none, stuck, transition, coupling_invert, coupling_force, alias, no_word.
    // The parameter is left untyped because Icarus 13 can't pass a string-typed parameter on.
    parameter FAULT = "none",

    // faulty cell: stuck, transition and coupling victim
    parameter int FAULT_WORD = 0,
    parameter int FAULT_BIT = 0,

    // stuck-at value, forced value, the value that a write can't bring the cell to, or every
    // bit of a read from an address that reaches no word
    parameter bit FAULT_VALUE = 1'b0,

    // coupling aggressor and the transition that triggers it
    parameter int AGGRESSOR_WORD = 0,
    parameter int AGGRESSOR_BIT = 0,
    parameter bit AGGRESSOR_RISE = 1'b1,

    // decoder faults: FAULTY_ADDRESS reaches FAULT_WORD (alias) or no word at all (no_word)
    parameter int FAULTY_ADDRESS = 0
) (
    input  logic       CLK,
    input  logic       CEN,
    input  logic       WEN,
    input  logic [4:0] A,
    input  logic [7:0] D,
    output logic [7:0] Q,
    input  logic       NBL_EN
);

    logic [7:0] memory [32];
    logic [7:0] read_word;
    int word;

    // unknown at power-up
    initial begin
        for (int index = 0; index < 32; index++) begin
            memory[index] = 8'hxx;
        end
        Q = 8'hxx;
    end

    // address decoder
    function automatic int decode(input logic [4:0] address);
        if (FAULT == "alias" && address == FAULTY_ADDRESS[4:0]) begin
            return FAULT_WORD;
        end
        if (FAULT == "no_word" && address == FAULTY_ADDRESS[4:0]) begin
            return -1;
        end
        return int'(address);
    endfunction

    // cell faults on a write
    task automatic write_word(input int index, input logic [7:0] data);
        logic [7:0] old_word;
        logic [7:0] new_word;

        old_word = memory[index];
        new_word = data;
        if (FAULT == "transition" && index == FAULT_WORD && old_word[FAULT_BIT] === !FAULT_VALUE) begin
            new_word[FAULT_BIT] = old_word[FAULT_BIT];
        end
        memory[index] = new_word;

        // The victim changes after the aggressor's word is written, so that an aggressor and
        // victim in one word model a coupling inside the word.
        if (index == AGGRESSOR_WORD && (FAULT == "coupling_invert" || FAULT == "coupling_force")) begin
            if (old_word[AGGRESSOR_BIT] === !AGGRESSOR_RISE && new_word[AGGRESSOR_BIT] === AGGRESSOR_RISE) begin
                if (FAULT == "coupling_invert") begin
                    memory[FAULT_WORD][FAULT_BIT] = !memory[FAULT_WORD][FAULT_BIT];
                end else begin
                    memory[FAULT_WORD][FAULT_BIT] = FAULT_VALUE;
                end
            end
        end
    endtask

    function automatic logic [7:0] read_cell(input int index);
        logic [7:0] data;
        if (index < 0) begin
            return {8{FAULT_VALUE}};
        end
        data = memory[index];
        if (FAULT == "stuck" && index == FAULT_WORD) begin
            data[FAULT_BIT] = FAULT_VALUE;
        end
        return data;
    endfunction

    // Access. NBL_EN is not used because it only moves the write margin, which a logic model
    // does not see.
    always @(posedge CLK) begin
        if (CEN === 1'b0 && WEN === 1'b0 && !$isunknown(A)) begin
            word = decode(A);
            if (word >= 0) begin
                write_word(word, D);
            end
        end else if (CEN === 1'b0 && WEN === 1'b1 && !$isunknown(A)) begin
            read_word = read_cell(decode(A));
            Q <= 8'hxx;
            Q <= #(ACCESS_NS) read_word;
        end else if (CEN !== 1'b1) begin
            // An unknown enable or address may have written any word.
            for (int index = 0; index < 32; index++) begin
                memory[index] = 8'hxx;
            end
            Q <= 8'hxx;
        end
    end

endmodule
