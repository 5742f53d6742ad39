rigor-vref supply step across the whole range and back
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param low=2.7
.param high=5.5
.param other={low+high-vdd}
.param first=20u
.param edge=1u
.param hold=80u
.param step=50n
vsup vsrc 0 pwl(0 {vdd} {first} {vdd} {first+edge} {other} {first+edge+hold} {other} {first+2*edge+hold} {vdd})
vpd pd_src 0 0
.options reltol=1e-5

* see the wake bench on the integration method
.option method=gear trtol=1
.csparam first_step={first}
.csparam second_step={first+edge+hold}
.csparam stop_time={first+2*edge+2*hold}
.csparam max_step={step}
.csparam start_supply={vdd}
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
wrdata step.txt v(vref) v(vok) v(vdda) v(dvdd) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore) v(xdut.xmacro.kick)
if $&start_supply < 4
  echo "up = $&first_step" > steps.txt
  echo "down = $&second_step" >> steps.txt
else
  echo "down = $&first_step" > steps.txt
  echo "up = $&second_step" >> steps.txt
end
.endc
.end
