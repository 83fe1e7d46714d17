// ==============================================================================
// flebit_model_tb.sv  Self-checking patterns and March C- on the model
// ==============================================================================

`timescale 1ns/1ps

module flebit_model_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real SETUP_NS  = 2.5;
    localparam real SAMPLE_NS = 9.5;
    localparam int  WORDS     = 16;

    // 3 patterns of 16 reads, then 5 March C- elements that read
    localparam int  EXPECTED_CHECKS = 3 * WORDS + 5 * WORDS;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        enable = 1'b0;
    logic        write = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] data = '0;
    logic [15:0] q;

    int failures = 0;
    int checks = 0;

    flebit_model dut (
        .CLK(clk), .RST_N(reset_n), .CE(enable), .WE(write), .A(address), .D(data), .Q(q),
        .VDD(1'b1), .VSS(1'b0)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // --------------------------------------------------------------------------
    // Accesses
    // --------------------------------------------------------------------------

    // Inputs change SETUP_NS ahead of the rising edge. Q of a read is checked
    // just before the next rising edge, after the falling edge has fired SAE.
    task automatic cycle(input logic access, input logic is_write, input int word, input logic [15:0] value);
        @(negedge clk);
        #(PERIOD_NS / 2 - SETUP_NS);
        enable  = access;
        write   = is_write;
        address = word[3:0];
        if (is_write)
            data = value;
        @(posedge clk);
    endtask

    task automatic write_word(input int word, input logic [15:0] value);
        cycle(1'b1, 1'b1, word, value);
    endtask

    // A read is checked SAMPLE_NS after its rising edge, while the next access
    // is already under way, so the expected word waits here for the checker.
    logic        pending = 1'b0;
    int          pending_word;
    logic [15:0] pending_data;
    string       pending_step;
    realtime     pending_edge;

    task automatic read_word(input int word, input logic [15:0] expected, input string step);
        cycle(1'b1, 1'b0, word, '0);
        pending_word = word;
        pending_data = expected;
        pending_step = step;
        pending_edge = $realtime;
        pending      = 1'b1;
    endtask

    initial forever begin
        @(posedge clk);
        #(SAMPLE_NS);
        if (pending) begin
            checks++;
            if (q !== pending_data) begin
                failures++;
                $display("logic: %s, word %0d read %h, expected %h, edge at %0.1f ns",
                         pending_step, pending_word, q, pending_data, pending_edge);
            end
            pending = 1'b0;
        end
    end

    // --------------------------------------------------------------------------
    // Patterns
    // --------------------------------------------------------------------------

    function automatic logic [15:0] checkerboard(input int word);
        return word % 2 ? 16'h5555 : 16'hAAAA;
    endfunction

    function automatic logic [15:0] address_in_data(input int word);
        logic [3:0] low, high;
        low  = word[3:0];
        high = ~word[3:0];
        return {high, low, high, low};
    endfunction

    function automatic logic [15:0] pattern(input int kind, input int word);
        case (kind)
            0:       return checkerboard(word);
            1:       return ~checkerboard(word);
            default: return address_in_data(word);
        endcase
    endfunction

    task automatic patterns();
        string names [3] = '{"checkerboard", "inverse", "address_in_data"};
        for (int kind = 0; kind < 3; kind++) begin
            for (int word = 0; word < WORDS; word++)
                write_word(word, pattern(kind, word));
            for (int word = 0; word < WORDS; word++)
                read_word(word, pattern(kind, word), names[kind]);
        end
    endtask

    // --------------------------------------------------------------------------
    // March C-, word-wide backgrounds of all 0 and all 1
    // --------------------------------------------------------------------------

    task automatic march_element(input bit down, input logic [15:0] expected, input logic [15:0] value,
                                 input string step);
        for (int index = 0; index < WORDS; index++) begin
            int word;
            word = down ? WORDS - 1 - index : index;
            read_word(word, expected, step);
            write_word(word, value);
        end
    endtask

    task automatic march_c_minus();
        for (int word = 0; word < WORDS; word++)
            write_word(word, 16'h0000);
        march_element(1'b0, 16'h0000, 16'hFFFF, "march up r0 w1");
        march_element(1'b0, 16'hFFFF, 16'h0000, "march up r1 w0");
        march_element(1'b1, 16'h0000, 16'hFFFF, "march down r0 w1");
        march_element(1'b1, 16'hFFFF, 16'h0000, "march down r1 w0");
        for (int word = 0; word < WORDS; word++)
            read_word(word, 16'h0000, "march r0");
    endtask

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------

    initial begin
        #(PERIOD_NS - SETUP_NS);
        reset_n = 1'b1;

        patterns();
        march_c_minus();

        // one idle cycle, as before a stopped clock
        cycle(1'b0, 1'b0, 0, '0);
        #(PERIOD_NS);

        if (checks != EXPECTED_CHECKS) begin
            $display("logic: %0d reads checked, %0d expected", checks, EXPECTED_CHECKS);
            failures++;
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung sequence must not pass, so the run is bounded by a cycle count.
    initial begin
        repeat (2000) @(posedge clk);
        $display("FATAL: the sequence did not end within 2000 cycles");
        $finish;
    end

endmodule
