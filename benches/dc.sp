rigor-vref dc operating point at codes 32, 0 and 63
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
vsup vsrc 0 {vdd}
vpd pd_src 0 0
.options reltol=1e-5

.control
* newton only: a failed operating point stops the run with no figure
set strict_errorhandling
optran 1 0 0 0 1u 0
set filetype=ascii
alterparam nodeset_temp = $temp
reset
op
write op_32.raw
let vref_v = v(vref)
let vos_mv = 1e3*(v(xdut.xmacro.na)-v(xdut.xmacro.nb))
let drop = v(xdut.vpre)-v(xdut.xmacro.vcore)
echo "vref_v = $&vref_v"
echo "vos_mv = $&vos_mv"
set drop_mid = $&drop

alterparam code = 0
reset
op
write op_0.raw
let drop = v(xdut.vpre)-v(xdut.xmacro.vcore)
set drop_low = $&drop

alterparam code = 63
reset
op
write op_63.raw
let drop = v(xdut.vpre)-v(xdut.xmacro.vcore)
set drop_high = $&drop

let drops = vector(3)
let drops[0] = $drop_low
let drops[1] = $drop_mid
let drops[2] = $drop_high
let drop_v = vecmax(drops)
echo "drop_low_v = $drop_low"
echo "drop_high_v = $drop_high"
echo "drop_v = $&drop_v"
.endc
.end
