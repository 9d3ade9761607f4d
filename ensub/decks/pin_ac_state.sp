{alters}
ac lin 1 {frequency} {frequency}
let capacitance{index} = -imag(vpin#branch)/(2*pi*{frequency})
echo ENSUB capacitance{index} $&capacitance{index}
destroy all
