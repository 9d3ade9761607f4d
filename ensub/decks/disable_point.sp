alter @vin[pwl] = [ {input_pwl} ]
alter cload = {load}
tran {step} {stop}
meas tran middle{index} when v({input})={input_mid} {input_edge}=1
echo ENSUB middle{index} $&middle{index}
wrdata disable{index}.txt i(vhold) i(vrail)
destroy all
