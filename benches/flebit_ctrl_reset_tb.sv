// ==============================================================================
// flebit_ctrl_reset_tb.sv  Controller reset test with unknown inputs
// ==============================================================================

`timescale 1ns/10ps

module flebit_ctrl_reset_tb;

    localparam real PERIOD_NS   = 10.0;
    localparam real SAMPLE_NS   = 0.25;
    localparam int  RESET_CYCLES = 5;
    localparam int  OUTPUT_BITS = 24;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        ce;
    logic        we;
    logic [3:0]  a;
    logic [15:0] d;
    logic [3:0]  a_r;
    logic [15:0] d_r;
    logic        pre_b;
    logic        wl_en;
    logic        wen_col;
    logic        sae;

    flebit_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .CE(ce), .WE(we), .A(a), .D(d),
        .A_R(a_r), .D_R(d_r), .PRE_B(pre_b), .WL_EN(wl_en), .WEN_COL(wen_col), .SAE(sae)
    );

    // --------------------------------------------------------------------------
    // Clock, rising at 5 ns and every period after
    // --------------------------------------------------------------------------

    initial begin
        #(PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // --------------------------------------------------------------------------
    // Output check
    // --------------------------------------------------------------------------

    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    logic                   checking     = 1'b0;
    int                     checks       = 0;

    function automatic string bit_name(int index);
        if (index < 4)  return $sformatf("A_R[%0d]", index);
        if (index < 20) return $sformatf("D_R[%0d]", index - 4);
        case (index)
            20:      return "PRE_B";
            21:      return "WL_EN";
            22:      return "WEN_COL";
            default: return "SAE";
        endcase
    endfunction

    // Sampled between events, so zero-delay races of the kit models are not counted
    initial begin
        #1.0;
        checking = 1'b1;
        forever begin
            logic [OUTPUT_BITS-1:0] outputs;
            outputs = {sae, wen_col, wl_en, pre_b, d_r, a_r};
            for (int index = 0; index < OUTPUT_BITS; index++) begin
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown_seen[index]) begin
                    unknown_seen[index] = 1'b1;
                    $display("reset: %s is %b at %0.2f ns (reset %b)", bit_name(index), outputs[index],
                             $realtime, rst_n);
                end
            end
            checks++;
            #(SAMPLE_NS);
        end
    end

    // --------------------------------------------------------------------------
    // Stimulus
    // --------------------------------------------------------------------------

    int wrong_values = 0;

    task automatic expect_outputs(input logic [3:0] address, input logic [15:0] data,
                                  input logic precharge_off, input logic wordline, input logic column_write);
        if (a_r !== address || d_r !== data || pre_b !== precharge_off || wl_en !== wordline
                || wen_col !== column_write || sae !== 1'b0) begin
            wrong_values++;
            $display("reset: at %0.2f ns A_R=%h D_R=%h PRE_B=%b WL_EN=%b WEN_COL=%b SAE=%b, expected %h %h %b %b %b 0",
                     $realtime, a_r, d_r, pre_b, wl_en, wen_col, sae,
                     address, data, precharge_off, wordline, column_write);
        end
    endtask

    // Inputs change a quarter period before the rising edge, and the outputs
    // are compared in the middle of the high phase that follows.
    task automatic access(input logic enable, input logic write, input logic [3:0] address,
                          input logic [15:0] data, input logic [15:0] held);
        ce = enable;
        we = write;
        a  = address;
        d  = data;
        #(PERIOD_NS / 2);
        expect_outputs(address, enable && write ? data : held, enable, enable, enable && write);
        #(PERIOD_NS / 2);
    endtask

    initial begin
        // power-up: reset held, clock running, every input unknown
        rst_n = 1'b0;
        ce    = 1'bx;
        we    = 1'bx;
        a     = 'x;
        d     = 'x;
        #(RESET_CYCLES * PERIOD_NS + 1.0);
        expect_outputs(4'h0, 16'h0000, 1'b0, 1'b0, 1'b0);

        // idle inputs, then release in the low phase
        ce = 1'b0;
        we = 1'b0;
        a  = '0;
        d  = '0;
        #1.0;
        rst_n = 1'b1;
        #0.5;

        access(1'b0, 1'b0, 4'h0, 16'h0000, 16'h0000);
        access(1'b1, 1'b1, 4'h5, 16'h5555, 16'h0000);
        access(1'b1, 1'b0, 4'ha, 16'haaaa, 16'h5555);
        access(1'b1, 1'b1, 4'hf, 16'hffff, 16'h5555);
        access(1'b1, 1'b0, 4'h0, 16'h0000, 16'hffff);
        access(1'b0, 1'b0, 4'h3, 16'h3333, 16'hffff);

        $display("reset.checks = %0d", checks);
        $display("reset.wrong_values = %0d", wrong_values);
        $display("reset.unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
