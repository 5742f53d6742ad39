rigor-vref active supply current
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset_pd.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param release=5u
.param record=200u
.param window=50u
.param step=100n
.param split=2u
vsup vsrc 0 {vdd}
vpd pd_src 0 pwl(0 {dvdd} {release} {dvdd} {release+10n} 0)
.option method=gear trtol=1

* every device's current, for the split by block; BSIM4 serves only the drain current in a transient
.options savecurrents
.csparam window_start={release+record-window}
.csparam split_start={release+record-split}
.csparam stop_time={release+record}
.csparam max_step={step}
.save v(vdda) v(vref) v(vok) v(dvdd) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore) i(vsup) i(vdvdd)

.control
set strict_errorhandling
* the current is read from a wake-up, because an operating point that fails can leave a latch
* undecided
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
wrdata tran_iq.txt v(vdda) v(dvdd) v(vref) v(vok) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore)

* no figure before vref has settled
meas tran vref_moves pp v(vref) from=$&window_start to=$&stop_time
if vref_moves > 0.3e-3
  echo "Error: vref still moves by $&vref_moves V while the current is read"
  quit 1
end

meas tran ianalog avg i(vsup) from=$&window_start to=$&stop_time
meas tran ilogic avg i(vdvdd) from=$&window_start to=$&stop_time
let active_ua = -1e6*(ianalog+ilogic)
echo "active_ua = $&active_ua"

* the last microseconds of the window with every device's current, and the flat netlist that
* names each device's nodes, for the split by block
let cut-tstart = $&split_start
let cut-tstop = $&stop_time
cutout
remzerovec
write currents.raw
listing e > listing.txt
.endc
.end
