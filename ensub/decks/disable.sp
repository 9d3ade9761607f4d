{header}
{reference_subckt}
xdut {dut_nodes} {cell}
xrail {rail_nodes} {cell}_stack
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {vdd}
vvpwr vpwr 0 {vdd}
{side_sources}
vin {input} 0 pwl({input_pwl})
vhold {output} 0 {hold_voltage}
vrail {rail_output} 0 {hold_voltage}
vstack stack_rail 0 {hold_voltage}
cload {output} 0 1f
.control
set wr_singlescale
{points}
echo ENSUB done
quit
.endc
.end
