rigor-vref pre-regulator dropout
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
* the supply falls slowly enough for the loop to follow it at every instant,
* and stops above the lockout of the supply monitor, which reaches 2.41 V at ss and -40 C
vsup vsrc 0 pwl(0 {vdd} 150u {vdd} 2.15m 2.45)
vpd pd_src 0 0
.options reltol=1e-5
.save v(vdda) v(xdut.vpre) v(vref)

.control
set strict_errorhandling
optran 1 0 0 0 1u 0
set filetype=ascii
alterparam nodeset_temp = $temp
reset
op
write op_start.raw
tran 1u 2.15m
set wr_singlescale
set wr_vecnames
wrdata tran_dropout.txt v(vdda) v(xdut.vpre) v(vref)
meas tran regulated find v(xdut.vpre) at=145u
let edge = 0.99*regulated
let headroom = v(vdda)-v(xdut.vpre)
meas tran headroom_at_edge find headroom when v(xdut.vpre)=$&edge fall=1
echo "vpre_reg_v = $&regulated"
echo "dropout_v = $&headroom_at_edge"
.endc
.end
