# ==============================================================================
# constraint.sdc  Timing constraints of the flebit controller
# ==============================================================================

set clk_period 10.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name CLK -period $clk_period -waveform {0.0 5.0} [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks CLK]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

set inputs [get_ports {A[*] CE WE D[*] RST_N}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]

# one predecoder gate (A_R) or one write driver (D_R) with its wire
set_load 0.010 [get_ports {A_R[*] D_R[*]}]
# phase outputs span the 16 columns or the row drivers
set_load 0.030 [get_ports {PRE_B WL_EN WEN_COL SAE}]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# CPU address and control: its register and address mux use up to 6 ns
set_input_delay -clock CLK -max 6.0 [get_ports {A[*] CE WE}]
# write data: the CPU store path is no longer than its address path
set_input_delay -clock CLK -max 6.0 [get_ports {D[*]}]
# fastest CPU register with no logic behind it
set_input_delay -clock CLK -min 0.1 [get_ports {A[*] CE WE D[*]}]

# reset leaves the CPU's reset synchroniser right after the rising edge
set_input_delay -clock CLK -max 2.0 [get_ports RST_N]
set_input_delay -clock CLK -min 0.1 [get_ports RST_N]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# A_R must settle at the predecoders 1.2 ns after the edge, so that the
# decoded row is ready when WL_EN rises. D_R has the same window ahead of
# WEN_COL. Both are read within the cycle that launched them.
set_output_delay -clock CLK -max [expr {$clk_period - 1.2}] [get_ports {A_R[*] D_R[*]}]
# the decoder and write drivers hold no state, and the wordlines are closed
# from the falling edge on
set_output_delay -clock CLK -min 0.0 [get_ports {A_R[*] D_R[*]}]

# PRE_B, WL_EN, WEN_COL and SAE are the clock itself passed through the phase
# gates and delay cells. They carry no output delay and are left untimed here,
# because their orderings are measured on transistors at every corner.
