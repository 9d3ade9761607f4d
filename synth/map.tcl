# Maps a bus design onto the cells of one written library: yosys -c synth/map.tcl
#   ENSUB_DESIGN   the design, synth/tristate_bus.v when unset; its top module has the file's name
#   ENSUB_STUBS    blackbox modules of the library's cells, written by ensub.synth from the library
#   ENSUB_LIBERTY  the library itself, for stat -liberty
#   ENSUB_NETLIST  where the mapped netlist goes
# ABC cannot map onto a library of three-state cells alone, so the three-state drivers go
# through tribuf, extract (cell kinds, with their inverters) and techmap (library cell names).
set here [file dirname [info script]]
set kinds [file join $here kinds.v]
if {[info exists ::env(ENSUB_DESIGN)] && $::env(ENSUB_DESIGN) ne ""} {
    set design $::env(ENSUB_DESIGN)
} else {
    set design [file join $here tristate_bus.v]
}
set top [file rootname [file tail $design]]

# Patterns. einvn is looked for first, since the ebufn and einvp patterns are each part of it.
yosys design -push
yosys read_verilog $kinds
yosys delete ensub_ebufn ensub_einvp
yosys proc
yosys tribuf
yosys opt_clean
yosys simplemap
yosys opt_clean
yosys design -save einvn
yosys design -reset
yosys read_verilog $kinds
yosys delete ensub_einvn
yosys proc
yosys tribuf
yosys opt_clean
yosys simplemap
yosys opt_clean
yosys design -save others
yosys design -pop

# The design. opt_clean, not opt: opt_merge would share one inverter between two drivers,
# which the patterns cannot then take.
yosys read_verilog -lib $::env(ENSUB_STUBS)
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys proc
yosys tribuf
yosys opt_clean
yosys simplemap
yosys opt_clean
yosys extract -map %einvn
yosys extract -map %others
yosys setparam -set LARGEST 1 {a:ensub_drive=largest} {%x1:+[Z]} {t:ensub_*} %i
yosys techmap -map [file join $here cells_map.v]
yosys opt_clean
yosys hierarchy -check -top $top
yosys check -assert -mapped
yosys stat -liberty $::env(ENSUB_LIBERTY)
yosys write_verilog -noattr $::env(ENSUB_NETLIST)
