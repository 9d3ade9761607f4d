{alters}
op
let leakage{index} = -({power})
echo ENSUB leakage{index} $&leakage{index}
destroy all
