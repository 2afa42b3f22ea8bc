# Corner timing of the routed sequencer

# Count drivers of loaded nets that the SPEF left out
proc unannotated_loaded_drivers {} {
    with_output_to_variable text { report_parasitic_annotation -report_unannotated }
    set count 0
    foreach line [split $text "\n"] {
        if {![string match " *" $line]} continue
        set name [string trim $line]
        set driver [get_pins -quiet $name]
        if {$driver eq ""} { set driver [get_ports -quiet $name] }
        if {$driver eq ""} {
            puts "unannotated driver $name is not in the netlist"
            incr count
            continue
        }
        # Skip a floating output, for which OpenSTA returns NULL
        set net [get_nets -quiet -of_objects $driver]
        if {$net in {"" NULL}} continue
        set others [expr {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] - 1}]
        if {$others > 0} {
            puts "unannotated driver $name has $others loads"
            incr count
        }
    }
    return $count
}

# Read the cells, the netlist and the extracted wires
foreach liberty $::env(STA_LIBERTY) { read_liberty $liberty }
read_verilog $::env(STA_NETLIST)
link_design sequencer
read_spef $::env(STA_SPEF)

# Read the SDC with the tree built, then the SPEF again, because a load set after the SPEF is timed wrongly until it is reread.
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
set_cmd_units -time ns

# Stop on a loaded net without parasitics
report_parasitic_annotation
set missing [unannotated_loaded_drivers]
if {$missing > 0} {
    puts "error: $missing loaded drivers have no parasitics"
    exit 1
}

# Report constraints, paths and limits
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst slacks last
puts "corner $::env(STA_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
