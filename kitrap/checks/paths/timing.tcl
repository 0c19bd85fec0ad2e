# Setup timing of the timed path, sourced after the lines that set its inputs

# design
read_liberty $liberty
read_verilog $netlist
link_design $top
if {$sdf_in != ""} {
    read_sdf $sdf_in
}

# constraints
create_clock -name clock -period $period [get_ports $clock_port]
# An ideal clock takes its slew from here, and ignores the input transition of its port.
set_clock_transition $clock_slew [get_clocks clock]
set_input_transition $data_slew [get_ports $data_port]
foreach port $side_ports {
    set_case_analysis 1 [get_ports $port]
}

# figures of both data edges at the capturing flop
foreach edge {rise fall} {
    set ends [find_timing_paths -${edge}_to [get_pins $endpoint] -path_delay max]
    if {[llength $ends] != 1} {
        puts "kitrap_path $edge: [llength $ends] paths end at $endpoint"
        continue
    }
    set end [lindex $ends 0]
    set points [get_property $end points]
    set arrival [get_property [lindex $points end] arrival]
    set start [get_full_name [get_property $end startpoint]]
    set launched_by [get_name [get_property $end startpoint_clock]]
    puts "kitrap_path $edge from $start clock $launched_by arrival $arrival slack [get_property $end slack]"
}

if {$sdf_out != ""} {
    write_sdf -digits 6 $sdf_out
}
puts "kitrap_path done"
