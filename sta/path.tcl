# inputs, named by the settings script that sources this file
if {$mode ni {write read_back}} {
    error "mode $mode is neither write nor read_back"
}
read_liberty $liberty_file
read_verilog $verilog_file
link_design $design
read_spef $spef_file
set_cmd_units -time ns

# clock and inputs as the deck drives them
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2.0}]] [get_ports clk]
set_clock_transition $clock_slew [get_clocks clk]
set_input_transition $clock_slew [get_ports clk]
set_input_transition $data_slew [get_ports {d reset_b}]
set_input_delay $data_delay -clock clk [get_ports d]

# the reset is released before the first clock edge and stays inactive
set_case_analysis 1 [get_ports reset_b]

# delays from the written file
if {$mode eq "read_back"} {
    read_sdf $sdf_file
}

# arrivals in seconds
foreach edge {rise fall} {
    set ends [find_timing_paths -${edge}_to [get_pins $capture_pin] -path_delay max]
    if {[llength $ends] != 1} {
        error "[llength $ends] paths end at $capture_pin on its $edge edge where one was expected"
    }
    set end [lindex $ends 0]
    puts "capture_cell $edge $capture_pin [get_property [[$end pin] instance] ref_name]"

    # the waveform above puts the launching edge at 0, so the clock reaches the register at its latency
    puts "clock $edge $launch_pin [$end source_clk_latency]"
    foreach point [get_property $end points] {
        puts "arrival $edge [get_full_name [get_property $point pin]] [$point arrival]"
    }
}
puts "wire_capacitance $wire_net [[get_nets $wire_net] wire_capacitance [sta::cmd_scene] max]"

# delays for the read-back run
if {$mode eq "write"} {
    write_sdf -digits 6 $sdf_file
}
