alter vg dc = {vdd}
alter vd dc = {vdd}
op
let on{index} = abs(i(vd))
echo ENSUB on{index} $&on{index}
destroy all
alter vg dc = 0
op
let off{index} = abs(i(vd))
echo ENSUB off{index} $&off{index}
destroy all
