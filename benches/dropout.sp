rigor-vref pre-regulator dropout
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
vsup vsrc 0 {vdd}
vpd pd_src 0 0
.csparam supply={vdd}

.control
op
let regulated = v(xdut.vpre)
let edge = 0.99*regulated
dc vsup $&supply 2.0 -5m
meas dc dropout_v find v(vdda)-v(xdut.vpre) when v(xdut.vpre)=$&edge fall=1
echo "vpre_reg_v = $&regulated"
echo "dropout_v = $&dropout_v"
.endc
.end
