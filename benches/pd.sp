rigor-vref power-down supply current
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset_pd.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param record=40u
.param window=20u
.param step=1u
vsup vsrc 0 {vdd}
vpd pd_src 0 {dvdd}
.option method=gear
.csparam window_start={record-window}
.csparam stop_time={record}
.csparam max_step={step}
.save v(vdda) v(vref) v(vok) v(dvdd) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore) i(vsup) i(vdvdd)

.control
set strict_errorhandling
* the current is averaged over a transient, because a latch may sit undecided at the operating point
* newton only, from the power-down nodesets; a failed op stops the run
optran 1 0 0 0 1u 0
alterparam nodeset_temp = $temp
reset
set filetype=ascii
set wr_singlescale
set wr_vecnames
op
write op_start.raw
tran $&max_step $&stop_time 0 $&max_step
wrdata tran_pd.txt v(vdda) v(dvdd) v(vref) v(vok) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore)

meas tran ianalog avg i(vsup) from=$&window_start to=$&stop_time
meas tran ilogic avg i(vdvdd) from=$&window_start to=$&stop_time
let pd_ua = -1e6*(ianalog+ilogic)
echo "pd_ua = $&pd_ua"
.endc
.end
