alter cload = {load}
tran {step} {stop}
meas tran delay{index} trig v({input}) val={input_mid} {input_edge}=1 targ v({output}) val={output_mid} {output_edge}=1
meas tran slew{index} trig v({output}) val={slew_start} {output_edge}=1 targ v({output}) val={slew_end} {output_edge}=1
echo ENSUB delay{index} $&delay{index}
echo ENSUB slew{index} $&slew{index}
destroy all
