{header}
xdut {dut_nodes} {cell}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {vdd}
vvpwr vpwr 0 {vdd}
{side_sources}
vin {input} 0 pwl({input_pwl})
rfar {output} {far_rail} {far_resistance}
rnear {output} {near_rail} {near_resistance}
cload {output} 0 {load}
.control
tran {step} {stop}
meas tran middle when v({input})={input_mid} {input_edge}=1
meas tran departure when v({output})={departure_level} cross=last
echo ENSUB middle $&middle
echo ENSUB departure $&departure
echo ENSUB done
quit
.endc
.end
