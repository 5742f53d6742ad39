rigor-vref core balance with the trim ladder out
xdut vtop na nb nb vref vhalf 0 vref_core
vtop vtop 0 1.2
cload vref 0 5p
.options reltol=1e-5
* the balance is sought over every vtop that the supply could give
.csparam sweep_top={vdd}

.control
set strict_errorhandling
dc vtop 0.6 $&sweep_top 1m
let imbalance = v(na)-v(nb)
meas dc vbg_v when imbalance=0
.endc
.end
