# ==============================================================================
# phase_chain.tcl  Holds the clock phase gates as synthesised
# ==============================================================================

set phase_instances {
    u_phase_delay_1 u_phase_delay_2 u_phase_delay_3
    u_access_gate_latch u_access_gate_nand
    u_precharge_nand u_wordline_nor
    u_column_write_nand u_column_write_inv
    u_sense_nor u_sense_cut u_sense_buf
    u_data_gate_latch u_data_gate_and u_data_clock_buf
}

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------

# The instances themselves are not marked, because global_connect skips a
# do-not-touch instance and would leave it off the supply. The resizer leaves
# alone every driver of a held net, and the flow script checks the result.
set block [ord::get_db_block]
foreach name $phase_instances {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
        error "phase chain: instance $name is missing from the netlist"
    }
}

# ------------------------------------------------------------------------------
# Nets between them
# ------------------------------------------------------------------------------

# A net is held when its driver is a phase instance and every load is a phase
# instance or a port. The data clock and the clock input fan out to registers
# and are left to the clock split.
set held 0
foreach name $phase_instances {
    set inst [$block findInst $name]
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net eq "NULL" || ![$iterm isOutputSignal]} {
            continue
        }
        set inner 1
        foreach load [$net getITerms] {
            if {[$load isOutputSignal]} {
                continue
            }
            if {[lsearch -exact $phase_instances [[$load getInst] getName]] < 0} {
                set inner 0
            }
        }
        if {$inner} {
            $net setDoNotTouch 1
            incr held
        }
    }
}
puts "phase chain: [llength $phase_instances] instances and $held nets held"
