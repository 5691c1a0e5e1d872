# Sign-off timing of the routed control at one corner

set corner $::env(SIGNOFF_CORNER)
set report $::env(REPORTS_DIR)/signoff_$corner.rpt
puts "signoff_timing: timing 6_final.odb at the $corner corner alone"

# Load one corner's Liberty and the routed design
foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb

# Read the committed constraints with the clock tree propagated
read_sdc $::env(RINWIN_SDC)
set_propagated_clock [all_clocks]

# Annotate the final extraction
read_spef $::env(RESULTS_DIR)/6_final.spef

# Count the unannotated drivers that have loads
#   The tree's dummy loads (clkload*) drive no net, so they have nothing to annotate.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set loaded_unannotated {}
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} {
        continue
    }
    set driver [get_pins -quiet $name]
    if {$driver eq ""} {
        set driver [get_ports -quiet $name]
    }
    if {$driver eq ""} {
        error "unannotated driver $name is neither a pin nor a port"
    }
    # An unconnected pin gives the net NULL
    set net [get_nets -quiet -of_objects $driver]
    if {$net eq "" || $net eq "NULL"} {
        continue
    }
    set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
    incr loads [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
    if {$loads > 0} {
        lappend loaded_unannotated $name
    }
}

# Record the constraints as applied, the derate among them
write_sdc $::env(REPORTS_DIR)/signoff_$corner.sdc

# Count the logic cells and flops
#   Tap, fill and antenna cells carry no logic, so they don't count.
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {[[$instance getMaster] getType] ni {CORE_WELLTAP CORE_SPACER CORE_ANTENNACELL}} {
        incr cells
    }
}
set flops [llength [all_registers -cells -edge_triggered]]

# Find the largest fanout of a signal net
#   No fanout limit is in force, so the largest fanout is reported in its place.
set largest_fanout 0
set largest_net ""
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} {
        continue
    }
    set loads 0
    foreach iterm [$net getITerms] {
        if {[$iterm isInputSignal]} {
            incr loads
        }
    }
    if {$loads > $largest_fanout} {
        set largest_fanout $loads
        set largest_net [$net getName]
    }
}

# Report the worst paths and slacks
set stream [open $report w]
puts $stream "corner $corner"
foreach lib $::env([string toupper $corner]_LIB_FILES) {
    puts $stream "liberty [file tail $lib]"
}
puts $stream "unannotated loaded drivers [llength $loaded_unannotated] [join $loaded_unannotated]"
puts $stream "logic cells $cells"
puts $stream "flops $flops"
puts $stream "largest fanout $largest_fanout $largest_net"
close $stream
foreach command {
    report_parasitic_annotation
    {check_setup -verbose}
    {report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 2}
    {report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 2}
    {report_worst_slack -max -digits 2}
    {report_worst_slack -min -digits 2}
    {report_tns -digits 2}
    {report_check_types -max_slew -max_capacitance -max_fanout -violators}
} {
    sta::redirect_file_append_begin $report
    {*}$command
    sta::redirect_file_end
}

# Count the slew, capacitance and fanout violations
#   The counts need updated timing, so they follow the reports. With no fanout limit in force
#   the fanout count checks nothing, so the limit goes into the report beside it.
set stream [open $report a]
puts $stream "max slew violations [sta::max_slew_violation_count]"
puts $stream "max capacitance violations [sta::max_capacitance_violation_count]"
puts $stream "max fanout limit [sta::max_fanout_check_limit]"
puts $stream "max fanout violations [sta::max_fanout_violation_count]"
close $stream
puts "signoff_timing: wrote $report"
