rigor-vref slow fall of the supply below its range
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param hold=20u
.param tfall=1m
.param bottom=1.5
.param step=200n
vsup vsrc 0 pwl(0 {vdd} {hold} {vdd} {hold+tfall} {bottom})
vpd pd_src 0 0
.options reltol=1e-5

* see the wake bench on the integration method
.option method=gear trtol=1
.csparam fall_start={hold}
.csparam stop_time={hold+tfall}
.csparam max_step={step}
.save v(vref) v(vok) v(vdda) v(dvdd) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore)

.control
* newton only, from the fitted nodesets; a failed op stops the run
set strict_errorhandling
optran 1 0 0 0 1u 0
alterparam nodeset_temp = $temp
reset
set wr_singlescale
set wr_vecnames
tran $&max_step $&stop_time 0 $&max_step
wrdata fall.txt v(vref) v(vok) v(vdda) v(dvdd) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore)
echo "release = $&fall_start" > release.txt
.endc
.end
