{header}
xdevice d g 0 0 {model} w={width} l={length}
{gate_source}
{drain_source}
.control
set wr_singlescale
dc vg 0 {top} {step}
wrdata linear.txt i(vd)
alter vd dc = {saturation}
dc vg 0 {top} {step}
wrdata saturation.txt i(vd)
{on_points}
echo ENSUB done
quit
.endc
.end
