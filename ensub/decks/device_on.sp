alter vg dc = {vdd}
alter vd dc = {vdd}
op
let on{index} = abs(i(vd))
echo ENSUB on{index} $&on{index}
destroy all
