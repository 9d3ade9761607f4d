{header}
xdut {dut_nodes} {cell}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {vdd}
vvpwr vpwr 0 {vdd}
{side_sources}
vin {input} 0 pwl({input_pwl})
cload {output} 0 1f
{hold}
.control
{points}
echo ENSUB done
quit
.endc
.end
