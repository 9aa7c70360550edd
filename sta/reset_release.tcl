# inputs, named by the settings script that sources this file
read_liberty $liberty_file
read_verilog $verilog_file
link_design $design
read_spef $spef_file
set_cmd_units -time ns

# clock and inputs
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2.0}]] [get_ports clk]
set_clock_transition $clock_slew [get_clocks clk]
set_input_transition $clock_slew [get_ports clk]
set_input_transition $data_slew [get_ports d]

# OpenSTA checks recovery and removal by default, and puts both in the group named asynchronous
set sta_recovery_removal_checks_enabled 1

# reports of both checks
report_checks -path_group asynchronous -path_delay max -fields {slew} -digits $digits > $recovery_report
report_checks -path_group asynchronous -path_delay min -fields {slew} -digits $digits > $removal_report

# edge names as the Python side reads them
proc edge_name {edge} {
    return [dict get {^ rise v fall} $edge]
}

# the slew at the path's own min or max, where OpenSTA reads the check's table
proc print_slew {role pin edge min_max} {
    set vertices [$pin vertices]
    if {[llength $vertices] != 1} {
        error "[get_full_name $pin] has [llength $vertices] timing vertices where one was expected"
    }
    set edge [edge_name $edge]
    puts "slew $role [get_full_name $pin] $edge [[lindex $vertices 0] slew $edge $min_max]"
}

# requirement, slack, slews and arrivals in seconds
foreach min_max {max min} {
    set ends [find_timing_paths -path_group asynchronous -path_delay $min_max]
    if {[llength $ends] != 1} {
        error "[llength $ends] $min_max paths in the asynchronous group where one was expected"
    }
    set end [lindex $ends 0]
    set role [$end check_role]
    set data_path [$end path]
    set clock_path [$end target_clk_path]
    puts "check $role $min_max [get_full_name [$end pin]] [get_property [[$end pin] instance] ref_name]"
    puts "requirement $role [$end margin]"
    puts "slack $role [$end slack]"
    print_slew $role [$data_path pin] [$data_path edge] $min_max
    print_slew $role [$clock_path pin] [$clock_path edge] $min_max
    foreach point [get_property $end points] {
        puts "arrival $role [get_full_name [get_property $point pin]] [$point arrival]"
    }
}
puts "wire_capacitance $wire_net [[get_nets $wire_net] wire_capacitance [sta::cmd_scene] max]"
