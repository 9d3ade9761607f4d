# design
read_liberty $::env(ENSUB_LIBERTY)
read_verilog [file join [file dirname [info script]] two_stage.v]
link_design two_stage
set_cmd_units -time ns -capacitance pF

# both drivers on
set_case_analysis 1 [get_ports en]
set_case_analysis 0 [get_ports en_b]

# input edge and load
set_input_transition $::env(ENSUB_INPUT_SLEW) [get_ports in]
set_load $::env(ENSUB_OUTPUT_LOAD) [get_ports out]

# arrivals per edge of out
foreach edge {rise fall} {
    set ends [find_timing_paths -unconstrained -${edge}_to [get_ports out]]
    if {[llength $ends] != 1} {
        error "[llength $ends] paths to out $edge"
    }
    foreach point [get_property [lindex $ends 0] points] {
        set pin [get_full_name [get_property $point pin]]
        if {$pin eq "u1/Z"} {
            puts "ARRIVAL $edge mid [get_property $point arrival]"
        } elseif {$pin eq "out"} {
            puts "ARRIVAL $edge out [get_property $point arrival]"
        }
    }
}
