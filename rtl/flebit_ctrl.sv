// ==============================================================================
// flebit_ctrl.sv  Input registers and clock phase generator
// ==============================================================================

module flebit_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [3:0]  A_R,
    output logic [15:0] D_R,
    output logic        PRE_B,
    output logic        WL_EN,
    output logic        WEN_COL,
    output logic        SAE
);

    // --------------------------------------------------------------------------
    // Registers clocked every cycle
    // --------------------------------------------------------------------------

    logic read_next;
    logic write_next;
    logic read_q;
    logic write_q;

    assign read_next  = CE & ~WE;
    assign write_next = CE & WE;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            A_R     <= '0;
            read_q  <= 1'b0;
            write_q <= 1'b0;
        end else begin
            A_R     <= A;
            read_q  <= read_next;
            write_q <= write_next;
        end
    end

    // --------------------------------------------------------------------------
    // Write data clock gate
    // --------------------------------------------------------------------------

    // The stock flow marks sg13g2_lgcp_1 dont_use, so the gate is a
    // low-transparent latch and an AND gate, both kept out of synthesis.
    logic write_enable_held;
    logic data_clock_raw;
    logic data_clock;

    (* keep *) sg13g2_dllrq_1 u_data_gate_latch (
        .D(write_next), .GATE_N(CLK), .RESET_B(RST_N), .Q(write_enable_held)
    );
    (* keep *) sg13g2_and2_1 u_data_gate_and (
        .A(CLK), .B(write_enable_held), .X(data_clock_raw)
    );
    (* keep *) sg13g2_buf_4 u_data_clock_buf (.A(data_clock_raw), .X(data_clock));

    always_ff @(posedge data_clock or negedge RST_N) begin
        if (!RST_N)
            D_R <= '0;
        else
            D_R <= D;
    end

    // --------------------------------------------------------------------------
    // Access clock gate
    // --------------------------------------------------------------------------

    // The phases run in inverted form from here on, to keep the precharge
    // release at two gate delays from CLK.
    logic access_held;
    logic access_clock_b;

    (* keep *) sg13g2_dllrq_1 u_access_gate_latch (
        .D(CE), .GATE_N(CLK), .RESET_B(RST_N), .Q(access_held)
    );
    (* keep *) sg13g2_nand2_2 u_access_gate_nand (
        .A(CLK), .B(access_held), .Y(access_clock_b)
    );

    // --------------------------------------------------------------------------
    // Phase delay line
    // --------------------------------------------------------------------------

    // One line sets both the wordline enable after the rising edge and the
    // precharge hold after the falling edge.
    logic access_delay_1_b;
    logic access_delayed_b;

    (* keep *) sg13g2_dlygate4sd3_1 u_phase_delay_1 (.A(access_clock_b),   .X(access_delay_1_b));
    (* keep *) sg13g2_dlygate4sd3_1 u_phase_delay_2 (.A(access_delay_1_b), .X(access_delayed_b));

    // The sense amplifiers reset one delay after precharge is back on. Their
    // reset edge kicks floating bitlines above VDD through the input pair.
    logic access_delay_3_b;

    (* keep *) sg13g2_dlygate4sd3_1 u_phase_delay_3 (.A(access_delayed_b), .X(access_delay_3_b));

    // --------------------------------------------------------------------------
    // Phase outputs
    // --------------------------------------------------------------------------

    logic column_write_b;
    logic sense_enable;

    // precharge off from the rising edge until the delayed falling edge
    (* keep *) sg13g2_nand2_2 u_precharge_nand (.A(access_clock_b), .B(access_delayed_b), .Y(PRE_B));

    // wordline window from the delayed rising edge to the falling edge
    (* keep *) sg13g2_nor2_2 u_wordline_nor (.A(access_clock_b), .B(access_delayed_b), .Y(WL_EN));

    // write columns
    (* keep *) sg13g2_nand2_2 u_column_write_nand (.A(WL_EN), .B(write_q), .Y(column_write_b));
    (* keep *) sg13g2_inv_4 u_column_write_inv (.A(column_write_b), .Y(WEN_COL));

    // sense pulse from the falling edge until the third delay. CLK reaches
    // the window gate directly, so it closes before read_q can change.
    logic sense_window;

    (* keep *) sg13g2_nor2b_1 u_sense_nor (.A(CLK), .B_N(read_q), .Y(sense_window));
    (* keep *) sg13g2_nor2b_1 u_sense_cut (.A(access_delay_3_b), .B_N(sense_window), .Y(sense_enable));
    (* keep *) sg13g2_buf_4 u_sense_buf (.A(sense_enable), .X(SAE));

endmodule
