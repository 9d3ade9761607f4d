{header}
{instances}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {vdd}
vvpwr vpwr 0 {vdd}
{held}
v{start} {start} 0 pwl({input_pwl})
{loads}
{hold}
.control
tran {step} {stop}
{measures}
echo ENSUB done
quit
.endc
.end
