// ==============================================================================
// flebit_model_decoder.sv  Row decoder and wordline drivers, real-number model
// ==============================================================================

`timescale 1ns/1ps

module flebit_model_decoder (
    input  logic [3:0]  address,
    input  logic        enable,
    output logic [15:0] wordline
);

    `include "flebit_model_params.svh"

    initial wordline = '0;

    // The registered address settles well before WL_EN rises, so each
    // wordline follows WL_EN alone, by the delays measured on the decoder
    // with its wordline load.
    for (genvar row = 0; row < 16; row++) begin : gen_row
        always @(address or enable) begin
            if (enable && address == row)
                wordline[row] <= #(WORDLINE_RISE_NS) 1'b1;
            else
                wordline[row] <= #(WORDLINE_FALL_NS) 1'b0;
        end
    end

endmodule
