alter vd dc = {vdd1}
dc vg 0 {top} {step}
wrdata window_high.txt i(vd)
alter vd dc = {vdd2}
dc vg 0 {top} {step}
wrdata window_low.txt i(vd)
