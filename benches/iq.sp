rigor-vref active supply current
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
* read from a transient, because a failed operating point would leave a latch
* undecided
vsup vsrc 0 {vdd}
vpd pd_src 0 0

.control
optran 1 0 0 500n 150u 20u
tran 500n 200u
meas tran ianalog avg i(vsup) from=150u to=200u
meas tran ilogic avg i(vdvdd) from=150u to=200u
let active_ua = -1e6*(ianalog+ilogic)
echo "active_ua = $&active_ua"
.endc
.end
