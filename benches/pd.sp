rigor-vref power-down supply current
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param record=40u
.param window=20u
.param step=1u
vsup vsrc 0 {vdd}
vpd pd_src 0 {dvdd}
.option method=gear
.csparam supply={vdd}
.csparam logic_supply={dvdd}
.csparam window_start={record-window}
.csparam stop_time={record}
.csparam max_step={step}
.save v(vref) v(vok) v(dvdd) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore) i(vsup) i(vdvdd)

.control
set strict_errorhandling
* read from a transient, because an operating point that fails can leave a latch undecided
* newton from zero meets a singular matrix in power-down at 27 C and below, so gmin and source
* stepping may follow it; ngspice's transient op stays off, and a failed op stops the run
optran 1 1 1 0 1u 0
tran $&max_step $&stop_time 0 $&max_step

* no figure from a false state
foreach node v(vref) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore)
  let high = vecmax($node)
  let low = vecmin($node)
  if high > supply + 0.3 | low < -0.3
    echo "Error: $node reads $&low to $&high V, outside -0.3 V to vdda + 0.3 V: the run passed through a false state"
    quit 1
  end
end
let high = vecmax(v(vok))
if high > logic_supply + 0.3
  echo "Error: vok reads up to $&high V, above dvdd + 0.3 V: the run passed through a false state"
  quit 1
end

meas tran ianalog avg i(vsup) from=$&window_start to=$&stop_time
meas tran ilogic avg i(vdvdd) from=$&window_start to=$&stop_time
let pd_ua = -1e6*(ianalog+ilogic)
echo "pd_ua = $&pd_ua"
.endc
.end
