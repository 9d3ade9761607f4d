# Whole timed paths of a mapped bus design (ensub.synth.DESIGNS): sta -no_init -no_splash -exit sta/paths.tcl
#   ENSUB_LIBERTY     the library
#   ENSUB_NETLIST     the mapped netlist (ensub check mapping), or a bus netlist (ensub.bus)
#   ENSUB_TOP         its top module
#   ENSUB_INPUT_SLEW  input transition on every input, ns
#   ENSUB_LOADS       port load pairs, pF: {m 0.005 q 0.01 ...}
#   ENSUB_NET_LOADS   wire load pairs on internal nets, pF, or empty
#   ENSUB_CASES       {name start start_edge end end_edge {held_port value ...}} for each case
#   ENSUB_SDF         the SDF to write (write mode) or to read (read mode)
#   ENSUB_MODE        write: cases with case analysis, then every case without it, then write_sdf;
#                     read: read_sdf, then every case without case analysis;
#                     time: cases with case analysis only
# Prints POINT (pin, edge, arrival, slew), NET (capacitance, pF) and ARRIVAL lines that ensub.paths
# reads; a case with no path or more than one is an error.
read_liberty $::env(ENSUB_LIBERTY)
read_verilog $::env(ENSUB_NETLIST)
link_design $::env(ENSUB_TOP)
set_cmd_units -time ns -capacitance pF

set_input_transition $::env(ENSUB_INPUT_SLEW) [all_inputs]
foreach {port load} $::env(ENSUB_LOADS) {
    set_load $load [get_ports $port]
}
foreach {net load} $::env(ENSUB_NET_LOADS) {
    set_load $load [get_nets $net]
}

proc edge_name {path} {
    set edge [$path edge]
    if {$edge eq "^"} {
        return rise
    } elseif {$edge eq "v"} {
        return fall
    }
    error "unexpected edge $edge at [get_full_name [$path pin]]"
}

proc report_case {tag name start start_edge end end_edge} {
    set paths [find_timing_paths -unconstrained -${start_edge}_from [get_ports $start] -${end_edge}_to [get_ports $end] \
                   -group_path_count 10 -endpoint_path_count 10]
    if {[llength $paths] != 1} {
        error "$tag $name: [llength $paths] paths from $start $start_edge to $end $end_edge"
    }
    set last {}
    foreach point [get_property [lindex $paths 0] points] {
        set pin [$point pin]
        set edge [edge_name $point]
        set arrival [get_property $point arrival]
        puts "POINT $tag $name [get_full_name $pin] $edge $arrival [get_property $pin slew_max_$edge]"
        if {[get_property $pin direction] ne "input" && [string first / [get_full_name $pin]] >= 0} {
            set net [get_nets -of_objects $pin]
            puts "NET $tag $name [get_full_name $net] [expr {[$net capacitance [sta::cmd_scene] max] * 1e12}]"
        }
        set last [list $edge $arrival]
    }
    puts "ARRIVAL $tag $name [lindex $last 0] [lindex $last 1]"
}

if {$::env(ENSUB_MODE) eq "read"} {
    read_sdf $::env(ENSUB_SDF)
    report_annotated_delay -report_unannotated
} elseif {$::env(ENSUB_MODE) in {write time}} {
    foreach case $::env(ENSUB_CASES) {
        lassign $case name start start_edge end end_edge held disabled
        foreach {port value} $held {
            set_case_analysis $value [get_ports $port]
        }
        # a driver that the held enable turns off carries no transition onto its net; OpenSTA keeps the
        # largest slew of all drivers of a net, so its data arcs are disabled for the case (disabling the
        # whole instance gave zero delay and slew to the other driver of the bus)
        foreach {instance from to} $disabled {
            set_disable_timing -from $from -to $to [get_cells $instance]
        }
        report_case cased $name $start $start_edge $end $end_edge
        foreach {instance from to} $disabled {
            unset_disable_timing -from $from -to $to [get_cells $instance]
        }
        foreach {port value} $held {
            unset_case_analysis [get_ports $port]
        }
    }
} else {
    error "ENSUB_MODE is none of write, read and time: $::env(ENSUB_MODE)"
}

if {$::env(ENSUB_MODE) ne "time"} {
    foreach case $::env(ENSUB_CASES) {
        lassign $case name start start_edge end end_edge held
        report_case open $name $start $start_edge $end $end_edge
    }
}

if {$::env(ENSUB_MODE) eq "write"} {
    write_sdf -digits 5 $::env(ENSUB_SDF)
}
