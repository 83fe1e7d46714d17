// ==============================================================================
// flebit_model_column.sv  Cells, bitline pair, precharge and write driver
// ==============================================================================

`timescale 1ns/1ps

module flebit_model_column (
    input  logic [15:0] wordline,
    input  logic        precharge_b,
    input  logic        write_enable,
    input  logic        data,
    output real         bitline,
    output real         bitline_b
);

    `include "flebit_model_params.svh"

    // Integration step, a small fraction of the fastest bitline swing
    localparam real STEP_NS = 0.005;

    // A line that moves less than this in a step has settled.
    localparam real SETTLED_V = 1e-4;

    logic [15:0] stored;

    // --------------------------------------------------------------------------
    // Tables over the bitline level
    // --------------------------------------------------------------------------

    // Capacitance of the segment that holds the level
    function automatic real capacitance(input real level);
        for (int k = 1; k < LEVEL_COUNT; k++)
            if (level >= BITLINE_LEVEL[k])
                return BITLINE_C[k - 1];
        return BITLINE_C[LEVEL_COUNT - 1];
    endfunction

    // Linear between the measured levels, and down to zero at 0 V below the
    // lowest, where both the access device and the driver leave saturation.
    function automatic real current(input real level, input bit driver);
        real upper, lower;
        if (level <= 0.0)
            return 0.0;
        if (level >= BITLINE_LEVEL[0])
            return driver ? DRIVER_CURRENT[0] : CELL_CURRENT[0];
        for (int k = 1; k < LEVEL_COUNT; k++) begin
            if (level >= BITLINE_LEVEL[k]) begin
                upper = driver ? DRIVER_CURRENT[k - 1] : CELL_CURRENT[k - 1];
                lower = driver ? DRIVER_CURRENT[k] : CELL_CURRENT[k];
                return lower + (upper - lower) * (level - BITLINE_LEVEL[k])
                       / (BITLINE_LEVEL[k - 1] - BITLINE_LEVEL[k]);
            end
        end
        lower = driver ? DRIVER_CURRENT[LEVEL_COUNT - 1] : CELL_CURRENT[LEVEL_COUNT - 1];
        return lower * level / BITLINE_LEVEL[LEVEL_COUNT - 1];
    endfunction

    // Cells that are set in the mask. Icarus's $countones counts X bits, and a
    // cell never written holds X.
    function automatic int cells(input logic [15:0] mask);
        int count;
        count = 0;
        for (int row = 0; row < 16; row++)
            if (mask[row] === 1'b1)
                count++;
        return count;
    endfunction

    // --------------------------------------------------------------------------
    // Bitline pair
    // --------------------------------------------------------------------------

    initial begin
        bitline   = SUPPLY_V;
        bitline_b = SUPPLY_V;
    end

    // Precharge holds both lines at the supply.
    always @(precharge_b)
        if (precharge_b === 1'b0) begin
            bitline   = SUPPLY_V;
            bitline_b = SUPPLY_V;
        end

    // dV/dt = -I / C on each line, stepped while precharge is off and a
    // wordline or the driver is on. Open cells sink their read current on the
    // side of their 0 node, and the enabled driver on the side that it writes
    // low, down to its low level against the cell. Once neither line moves,
    // the loop waits for the next change of the controls.
    initial forever begin
        logic [15:0] open;
        real pull, pull_b;
        real step, step_b;

        wait (precharge_b === 1'b1 && (wordline !== 16'h0000 || write_enable === 1'b1));

        open   = wordline & {16{precharge_b === 1'b1}};
        pull   = cells(open & ~stored) * current(bitline, 1'b0);
        pull_b = cells(open & stored) * current(bitline_b, 1'b0);
        if (write_enable === 1'b1) begin
            if (data === 1'b1 && bitline_b > DRIVER_LOW_V)
                pull_b += current(bitline_b, 1'b1);
            else if (data === 1'b0 && bitline > DRIVER_LOW_V)
                pull += current(bitline, 1'b1);
        end
        step   = pull * STEP_NS * 1e-9 / capacitance(bitline);
        step_b = pull_b * STEP_NS * 1e-9 / capacitance(bitline_b);

        if (step < SETTLED_V && step_b < SETTLED_V) begin
            @(wordline or precharge_b or write_enable or data);
        end else begin
            #(STEP_NS);
            if (precharge_b === 1'b1) begin
                bitline   = bitline - step;
                bitline_b = bitline_b - step_b;
            end
        end

        // Open cells are written once the bitline on the side of their 1
        // node falls below the trip point.
        open = wordline & {16{precharge_b === 1'b1}};
        if (bitline < WRITE_TRIP_V && bitline_b >= WRITE_TRIP_V)
            stored = stored & ~open;
        else if (bitline_b < WRITE_TRIP_V && bitline >= WRITE_TRIP_V)
            stored = stored | open;
    end

endmodule
