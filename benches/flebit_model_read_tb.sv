// ==============================================================================
// flebit_model_read_tb.sv  One read of the model, timed like the transistors
// ==============================================================================

`timescale 1ns/1ps

module flebit_model_read_tb;

    real period_ns, first_edge_ns, setup_ns, split_v;
    int  row;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        enable = 1'b0;
    logic        write = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] data = '0;
    logic [15:0] q;

    flebit_model dut (
        .CLK(clk), .RST_N(reset_n), .CE(enable), .WE(write), .A(address), .D(data), .Q(q),
        .VDD(1'b1), .VSS(1'b0)
    );

    // --------------------------------------------------------------------------
    // Checkerboard set in the cells, as the .ic of the transistor read
    // --------------------------------------------------------------------------

    for (genvar column = 0; column < 16; column++) begin : gen_preload
        initial
            for (int r = 0; r < 16; r++)
                dut.gen_column[column].u_column.stored[r] = (r + column) % 2;
    end

    // --------------------------------------------------------------------------
    // Split and Q arrival of every column
    // --------------------------------------------------------------------------

    real rise_at, fall_at;
    real split_at [16];
    real q_at [16];

    initial begin
        rise_at = -1.0;
        for (int c = 0; c < 16; c++) begin
            split_at[c] = -1.0;
            q_at[c] = -1.0;
        end
    end

    for (genvar column = 0; column < 16; column++) begin : gen_watch
        always @(dut.gen_column[column].bitline or dut.gen_column[column].bitline_b)
            if (rise_at >= 0.0 && split_at[column] < 0.0
                && (dut.gen_column[column].bitline - dut.gen_column[column].bitline_b >= split_v
                    || dut.gen_column[column].bitline_b - dut.gen_column[column].bitline >= split_v))
                split_at[column] = $realtime;
        always @(q[column])
            if (rise_at >= 0.0 && q_at[column] < 0.0)
                q_at[column] = $realtime;
    end

    // --------------------------------------------------------------------------
    // Stimulus
    // --------------------------------------------------------------------------

    initial begin
        real edge_ns, latest, split_latest;
        logic [15:0] expected;
        int errors;

        if (!$value$plusargs("period_ns=%f", period_ns) || !$value$plusargs("first_edge_ns=%f", first_edge_ns)
            || !$value$plusargs("setup_ns=%f", setup_ns) || !$value$plusargs("split_v=%f", split_v)
            || !$value$plusargs("row=%d", row)) begin
            $display("FATAL: period_ns, first_edge_ns, setup_ns, split_v and row are needed as plusargs");
            $finish;
        end

        // one reset cycle, then the read
        edge_ns = first_edge_ns + period_ns;
        fork
            forever begin
                #(first_edge_ns) clk = 1'b1;
                #(period_ns / 2) clk = 1'b0;
                #(period_ns / 2 - first_edge_ns);
            end
        join_none

        #(edge_ns - setup_ns);
        reset_n = 1'b1;
        enable = 1'b1;
        address = row[3:0];
        #(setup_ns);
        rise_at = $realtime;
        #(period_ns / 2);
        fall_at = $realtime;
        #(period_ns / 2 - setup_ns);
        enable = 1'b0;
        #(setup_ns / 2);

        errors = 0;
        latest = -1.0;
        split_latest = -1.0;
        for (int c = 0; c < 16; c++) begin
            expected[c] = (row + c) % 2;
            if (q[c] !== expected[c])
                errors++;
            if (q_at[c] > latest)
                latest = q_at[c];
            if (split_at[c] < 0.0)
                errors++;
            else if (split_at[c] > split_latest)
                split_latest = split_at[c];
        end
        if (latest < 0.0) begin
            $display("FATAL: no Q changed in the read");
            $finish;
        end

        $display("clock_to_data_ns = %0.4f", latest - fall_at);
        $display("access_ns = %0.4f", latest - rise_at);
        $display("split_ns = %0.4f", split_latest - rise_at);
        $display("read_errors = %0d", errors);
        $finish;
    end

endmodule
