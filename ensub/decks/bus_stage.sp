{header}
{kit_cells}
{instances}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {vdd}
vvpwr vpwr 0 {vdd}
{held}
vdrive drive_source 0 pwl({drive_pwl})
rdrive drive_source drive_in {drive_resistance}
{sources}
{loads}
.control
tran {step} {stop}
{measures}
echo ENSUB done
quit
.endc
.end
