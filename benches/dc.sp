rigor-vref dc operating point over the trim codes
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
vsup vsrc 0 {vdd}
vpd pd_src 0 0

.control
* an operating point that newton cannot reach comes from a supply ramp instead
optran 1 0 0 50n 200u 20u
dc vcode 0 63 1
let vref_v = v(vref)[32]
let vos_mv = 1e3*(v(xdut.xmacro.na)[32]-v(xdut.xmacro.nb)[32])
let drop = v(xdut.vpre)-v(xdut.xmacro.vcore)
let drops = vector(3)
let drops[0] = drop[0]
let drops[1] = drop[32]
let drops[2] = drop[63]
let drop_v = vecmax(drops)
echo "vref_v = $&vref_v"
echo "vos_mv = $&vos_mv"
echo "drop_v = $&drop_v"
.endc
.end
