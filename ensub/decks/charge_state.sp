{alters}
tran {step} {stop}
meas tran qfirst{index} integ i(vpin) from={first_from} to={first_to}
meas tran qsecond{index} integ i(vpin) from={second_from} to={second_to}
meas tran istart{index} find i(vpin) at={first_from}
meas tran imiddle{index} find i(vpin) at={first_to}
meas tran iend{index} find i(vpin) at={second_settled}
echo ENSUB qfirst{index} $&qfirst{index}
echo ENSUB qsecond{index} $&qsecond{index}
echo ENSUB istart{index} $&istart{index}
echo ENSUB imiddle{index} $&imiddle{index}
echo ENSUB iend{index} $&iend{index}
{half}
destroy all
