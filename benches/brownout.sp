rigor-vref brown-out: the supply collapses below the monitor's threshold and returns
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param bottom=1.2
.param hold=20u
.param edge=5u
.param low=20u
.param record=200u
* 50 ns as in the wake, which the return resembles; the 1 ms edges take 100 ns, so that run stays
* near four minutes: at ss_cold 50 ns moved its peak by 0.05 mV and its error while vok is high by 4 nV
.param step={edge > 100u ? 100n : 50n}
vsup vsrc 0 pwl(0 {vdd} {hold} {vdd} {hold+edge} {bottom} {hold+edge+low} {bottom} {hold+2*edge+low} {vdd})
vpd pd_src 0 0
.options reltol=1e-5

* see the wake bench on the integration method
.option method=gear trtol=1
.csparam fall_start={hold}
.csparam rise_start={hold+edge+low}
.csparam back={hold+2*edge+low}
.csparam stop_time={hold+2*edge+low+record}
.csparam max_step={step}
.save v(vref) v(vok) v(vdda) v(dvdd) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore)
.save v(xdut.xmacro.kick)

.control
* newton only, from the fitted nodesets; a failed op stops the run
set strict_errorhandling
optran 1 0 0 0 1u 0
alterparam nodeset_temp = $temp
reset
set wr_singlescale
set wr_vecnames
tran $&max_step $&stop_time 0 $&max_step
wrdata brownout.txt v(vref) v(vok) v(vdda) v(dvdd) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore) v(xdut.xmacro.kick)
echo "fall = $&fall_start" > collapse.txt
echo "rise = $&rise_start" >> collapse.txt
echo "release = $&back" >> collapse.txt
.endc
.end
