rigor-vref supply up with the logic supply missing
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param tramp=10u
.param record=100u
.param step=50n
vsup vsrc 0 pwl(0 0 {tramp} {vdd})
vpd pd_src 0 0

* see the wake bench on the integration method
.option method=gear trtol=1
.csparam stop_time={tramp+record}
.csparam max_step={step}
.save v(vref) v(vok) v(vdda) v(dvdd) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore)

.control
set strict_errorhandling
set wr_singlescale
set wr_vecnames
* dvdd, pd and every trim input at 0 V; every node starts at 0 V, the true state with vdda at 0
alterparam code = 0
reset
alter vdvdd dc = 0
tran $&max_step $&stop_time 0 $&max_step uic
wrdata nodvdd.txt v(vref) v(vok) v(vdda) v(dvdd) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore)
.endc
.end
