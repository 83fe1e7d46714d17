// ==============================================================================
// reset_ctrl_two_unknown.sv  Stand-in controller with SAE and D_R[3] unknown
// ==============================================================================

module flebit_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [3:0]  A_R,
    output wire  [15:0] D_R,
    output logic        PRE_B,
    output logic        WL_EN,
    output logic        WEN_COL,
    output wire         SAE
);

    assign A_R     = '0;
    assign D_R     = {12'h000, 1'bz, 3'b000};
    assign PRE_B   = 1'b0;
    assign WL_EN   = 1'b0;
    assign WEN_COL = 1'b0;
    assign SAE     = 1'bx;

endmodule
