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
alter vg dc = 0
dc vd 0 {top} {step}
wrdata drain.txt i(vd)
{window_sweeps}
destroy all
{on_points}
option {tight_options}
alter vg dc = 0
alter vd dc = {lowest}
op
let tight_off = abs(i(vd))
echo ENSUB tight_off $&tight_off
echo ENSUB done
quit
.endc
.end
