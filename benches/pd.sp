rigor-vref power-down supply current
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
vsup vsrc 0 {vdd}
vpd pd_src 0 {dvdd}

.control
* from a transient, because a failed operating point can leave a latch undecided
tran 10n 40u
meas tran ianalog avg i(vsup) from=20u to=40u
meas tran ilogic avg i(vdvdd) from=20u to=40u
let pd_ua = -1e6*(ianalog+ilogic)
echo "pd_ua = $&pd_ua"
.endc
.end
