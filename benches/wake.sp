rigor-vref wake-up from power-down with the supply up
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset_pd.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param release=5u
.param record=200u
.param step=50n
vsup vsrc 0 {vdd}
vpd pd_src 0 pwl(0 {dvdd} {release} {dvdd} {release+10n} 0)

* trapezoidal steps of 50 ns and more, and gear steps of 10 to 50 ns at the default trtol, landed
* on false states as the macro leaves power-down (vtop at -216 V at ss_cold and 5.5 V)
.option method=gear trtol=1
.csparam release_time={release}
.csparam stop_time={release+record}
.csparam max_step={step}
.save v(vref) v(vok) v(vdda) v(dvdd) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore)
.save v(xdut.xmacro.kick) v(xdut.xmacro.na) v(xdut.xmacro.xota.tail) @m.xdut.xmacro.xota.xmtail.msky130_fd_pr__pfet_g5v0d10v5[vdsat]

.control
set strict_errorhandling
set wr_singlescale
set wr_vecnames
* newton only, from the power-down nodesets; a failed op stops the run
optran 1 0 0 0 1u 0
alterparam nodeset_temp = $temp
reset
tran $&max_step $&stop_time 0 $&max_step
wrdata wake.txt v(vref) v(vok) v(vdda) v(dvdd) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore) v(xdut.xmacro.kick)
+ v(xdut.xmacro.na) v(xdut.xmacro.xota.tail) @m.xdut.xmacro.xota.xmtail.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
echo "release = $&release_time" > release.txt
.endc
.end
