// ==============================================================================
// flebit_model.sv  flebit macro, real-number model around the controller
// ==============================================================================

`timescale 1ns/1ps

module flebit_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  wire         VDD,
    input  wire         VSS
);

    `include "flebit_model_params.svh"

    logic [3:0]  address_registered;
    logic [15:0] data_registered;
    logic        precharge_b;
    logic        wordline_enable;
    logic        column_write;
    logic        sense_enable;
    logic [15:0] wordline;

    // --------------------------------------------------------------------------
    // Controller, with the delays of its testbench
    // --------------------------------------------------------------------------

    flebit_ctrl u_ctrl (
        .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE), .A(A), .D(D),
        .A_R(address_registered), .D_R(data_registered), .PRE_B(precharge_b),
        .WL_EN(wordline_enable), .WEN_COL(column_write), .SAE(sense_enable)
    );

    // The SDF file comes with the parameter file of the same run.
    string sdf_path;

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_path)) begin
            $display("FATAL: +sdf=PATH names no controller delay file");
            $finish;
        end
        $sdf_annotate(sdf_path, u_ctrl);
    end

    // --------------------------------------------------------------------------
    // Decoder, columns and sense amplifiers
    // --------------------------------------------------------------------------

    flebit_model_decoder u_decoder (
        .address(address_registered), .enable(wordline_enable), .wordline(wordline)
    );

    for (genvar column = 0; column < 16; column++) begin : gen_column
        real bitline;
        real bitline_b;

        flebit_model_column u_column (
            .wordline(wordline), .precharge_b(precharge_b), .write_enable(column_write),
            .data(data_registered[column]), .bitline(bitline), .bitline_b(bitline_b)
        );

        flebit_model_sense u_sense (
            .bitline(bitline), .bitline_b(bitline_b), .sense_enable(sense_enable),
            .reset_n(RST_N), .q(Q[column])
        );
    end

endmodule
