meas tran qhalffirst{index} integ i(vpin) from={first_from} to={first_half}
meas tran qhalfsecond{index} integ i(vpin) from={second_from} to={second_half}
echo ENSUB qhalffirst{index} $&qhalffirst{index}
echo ENSUB qhalfsecond{index} $&qhalfsecond{index}
