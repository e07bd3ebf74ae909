// Behavioural model of the Ullvar macro and its spare row for logic testbenches, with optional cell or decoder faults

`timescale 1ns / 1ps

module ullvar_behav #(
    // ACCESS_NS is the Python model's read access at the slow corner (ss, 1.40 V, -40 C), 3.96 ns
    // in the model testbench of the CI run of commit 1f57e77 (the transistor read gave 3.88 ns). The
    // sequencer's READ_LATENCY is this time rounded up to whole 20 ns cycles.
    parameter real ACCESS_NS = 3.96,

    // Fault kinds: none, stuck, transition, coupling_invert, coupling_force, alias, no_word.
    // The parameter is left untyped because Icarus 13 can't pass a string-typed parameter on.
    parameter FAULT = "none",

    // Faulty cell: stuck, transition and coupling victim. Words 0 to 31 are the main array's,
    // and words 32 and 33 are the spare row's (A[0] low and high), which only a repair reaches.
    parameter int FAULT_WORD = 0,
    parameter int FAULT_BIT = 0,

    // a second faulty cell of the same kind and value, none while SECOND_WORD is -1
    parameter int SECOND_WORD = -1,
    parameter int SECOND_BIT = 0,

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
    input  logic       NBL_EN,
    input  logic       RED_EN,
    input  logic [3:0] RED_A
);

    localparam int WORDS = 34;
    localparam int SPARE_WORD = 32;

    logic [7:0] memory [WORDS];
    logic [7:0] read_word;
    int word;

    // access in progress, for a change of the repair pins during it
    bit in_access = 1'b0;
    bit access_write;
    int main_word;
    int spare_word;
    realtime edge_time;
    realtime period;
    int edges = 0;

    // unknown at power-up
    initial begin
        for (int index = 0; index < WORDS; index++) begin
            memory[index] = 8'hxx;
        end
        Q = 8'hxx;
    end

    function automatic bit faulty_cell(input int index, input int bit_index);
        return (index == FAULT_WORD && bit_index == FAULT_BIT) || (index == SECOND_WORD && bit_index == SECOND_BIT);
    endfunction

    // main address decoder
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
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            if (FAULT == "transition" && faulty_cell(index, bit_index) && old_word[bit_index] === !FAULT_VALUE) begin
                new_word[bit_index] = old_word[bit_index];
            end
        end
        memory[index] = new_word;

        // The victim changes after the aggressor's word is written, so that an aggressor and
        // victim in one word model a coupling inside the word.
        if (index == AGGRESSOR_WORD && (FAULT == "coupling_invert" || FAULT == "coupling_force")) begin
            if (old_word[AGGRESSOR_BIT] === !AGGRESSOR_RISE && new_word[AGGRESSOR_BIT] === AGGRESSOR_RISE) begin
                couple(FAULT_WORD, FAULT_BIT);
                if (SECOND_WORD >= 0) begin
                    couple(SECOND_WORD, SECOND_BIT);
                end
            end
        end
    endtask

    task automatic couple(input int index, input int bit_index);
        if (FAULT == "coupling_invert") begin
            memory[index][bit_index] = !memory[index][bit_index];
        end else begin
            memory[index][bit_index] = FAULT_VALUE;
        end
    endtask

    function automatic logic [7:0] read_cell(input int index);
        logic [7:0] data;
        if (index < 0) begin
            return {8{FAULT_VALUE}};
        end
        data = memory[index];
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            if (FAULT == "stuck" && faulty_cell(index, bit_index)) begin
                data[bit_index] = FAULT_VALUE;
            end
        end
        return data;
    endfunction

    // Both rows that the access may have opened lose the written word, or the read returns X.
    task automatic spoil_access;
        if (access_write) begin
            if (main_word >= 0) begin
                memory[main_word] = 8'hxx;
            end
            memory[spare_word] = 8'hxx;
        end else begin
            Q <= 8'hxx;
            Q <= #(ACCESS_NS) 8'hxx;
        end
    endtask

    // Access. NBL_EN is not used because it only moves the write margin, which a logic model
    // does not see.
    always @(posedge CLK) begin
        if (edges > 0) begin
            period = $realtime - edge_time;
        end
        edges++;
        edge_time = $realtime;
        in_access = 1'b0;

        if (CEN === 1'b0 && (WEN === 1'b0 || WEN === 1'b1) && !$isunknown(A)) begin
            in_access = 1'b1;
            access_write = WEN === 1'b0;
            main_word = decode(A);
            spare_word = SPARE_WORD + int'(A[0]);

            // the spare row opens in place of the row that RED_A names
            if (RED_EN === 1'b0 || (RED_EN === 1'b1 && !$isunknown(RED_A))) begin
                word = RED_EN === 1'b1 && A[4:1] == RED_A ? spare_word : main_word;
                if (access_write) begin
                    if (word >= 0) begin
                        write_word(word, D);
                    end
                end else begin
                    read_word = read_cell(word);
                    Q <= 8'hxx;
                    Q <= #(ACCESS_NS) read_word;
                end
            end else begin
                $display("ullvar_behav %m: RED_EN or RED_A unknown at the access of %0.1f ns", $realtime);
                spoil_access();
            end
        end else if (CEN !== 1'b1) begin
            // An unknown enable or address may have written any word.
            for (int index = 0; index < WORDS; index++) begin
                memory[index] = 8'hxx;
            end
            Q <= 8'hxx;
        end
    end

    // Repair pins may change only with the clock stopped or in a deselected cycle. A change
    // later than one clock period after an access edge is taken as a stopped clock.
    always @(RED_EN or RED_A) begin
        if (in_access && !(edges > 1 && $realtime - edge_time >= period)) begin
            $display("ullvar_behav %m: RED_EN or RED_A changed at %0.1f ns, during the access of %0.1f ns",
                     $realtime, edge_time);
            spoil_access();
        end
    end

endmodule
