{header}
xfirst {first_nodes} {first_cell}
xsecond {second_nodes} {second_cell}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {vdd}
vvpwr vpwr 0 {vdd}
ven en 0 {vdd}
ven_b en_b 0 0
vin in 0 pwl({input_pwl})
cload out 0 {load}
.control
tran {step} {stop}
meas tran mid trig v(in) val={input_mid} {input_edge}=1 targ v(mid) val={output_mid} {output_edge}=1
meas tran out trig v(in) val={input_mid} {input_edge}=1 targ v(out) val={output_mid} {output_edge}=1
echo ENSUB mid $&mid
echo ENSUB out $&out
echo ENSUB done
quit
.endc
.end
