# ==============================================================================
# netlist_dump.tcl  Ports, instances and pin nets of one database
# ==============================================================================

foreach name {FLEBIT_ODB FLEBIT_DUMP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "netlist dump: error: $name is not set"
        exit 1
    }
}

read_db $::env(FLEBIT_ODB)
set block [ord::get_db_block]
set out [open $::env(FLEBIT_DUMP).part w]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach bterm [$block getBTerms] {
    set net [$bterm getNet]
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    puts $out "port [$bterm getName] [string tolower [$bterm getIoType]] [$net getName]"
}

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------

foreach inst [$block getInsts] {
    puts $out "inst [$inst getName] [[$inst getMaster] getName]"
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {[[$iterm getMTerm] getSigType] in {POWER GROUND}} {
            continue
        }
        set name [expr {$net eq "NULL" ? "-" : [$net getName]}]
        set direction [string tolower [[$iterm getMTerm] getIoType]]
        puts $out "pin [$inst getName] [[$iterm getMTerm] getName] $direction $name"
    }
}

puts $out "end"
close $out
file rename -force $::env(FLEBIT_DUMP).part $::env(FLEBIT_DUMP)
exit 0
