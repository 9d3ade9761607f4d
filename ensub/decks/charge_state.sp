{alters}
tran {step} {stop}
meas tran qfirst{index} integ i(vpin) from={first_from} to={first_to}
meas tran qsecond{index} integ i(vpin) from={second_from} to={second_to}
echo ENSUB qfirst{index} $&qfirst{index}
echo ENSUB qsecond{index} $&qsecond{index}
{half}
destroy all
