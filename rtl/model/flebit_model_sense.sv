// ==============================================================================
// flebit_model_sense.sv  StrongARM sense amplifier and output latch
// ==============================================================================

`timescale 1ns/1ps

module flebit_model_sense (
    input  real  bitline,
    input  real  bitline_b,
    input  logic sense_enable,
    input  logic reset_n,
    output logic q
);

    `include "flebit_model_params.svh"

    // Resolution delay from SAE to Q, log-linear in the overdrive beyond the
    // offset between the measured points and held at the end points outside.
    function automatic real resolve_ns(input real overdrive, input bit rising);
        real left, right, weight;
        if (overdrive <= SENSE_OVERDRIVE[0]) begin
            if (overdrive < SENSE_OVERDRIVE[0])
                $display("model: warning: overdrive %0.4f V is below the sense table, delay held", overdrive);
            return rising ? SENSE_RISE_NS[0] : SENSE_FALL_NS[0];
        end
        for (int k = 1; k < SPLIT_COUNT; k++) begin
            if (overdrive <= SENSE_OVERDRIVE[k]) begin
                weight = $ln(overdrive / SENSE_OVERDRIVE[k - 1]) / $ln(SENSE_OVERDRIVE[k] / SENSE_OVERDRIVE[k - 1]);
                left   = rising ? SENSE_RISE_NS[k - 1] : SENSE_FALL_NS[k - 1];
                right  = rising ? SENSE_RISE_NS[k] : SENSE_FALL_NS[k];
                return left + weight * (right - left);
            end
        end
        return rising ? SENSE_RISE_NS[SPLIT_COUNT - 1] : SENSE_FALL_NS[SPLIT_COUNT - 1];
    endfunction

    real  overdrive;
    logic decision;

    initial q = 1'b0;

    // The amplifier decides on the split against its offset at the SAE edge,
    // and the SR latch holds Q until the next decision.
    always @(posedge sense_enable) begin
        overdrive = bitline - bitline_b - SENSE_OFFSET_V;
        decision  = overdrive > 0.0;
        if (decision !== q)
            q <= #(resolve_ns(overdrive > 0.0 ? overdrive : -overdrive, decision)) decision;
    end

    always @(negedge reset_n)
        q <= 1'b0;

endmodule
