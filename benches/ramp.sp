rigor-vref supply ramp from zero
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param tramp=1e-5
vsup vsrc 0 pwl(0 0 {tramp} {vdd})
vpd pd_src 0 0
.csparam ramp_end={tramp}
.csparam stop_time={tramp+200u}
.csparam print_step={max(tramp/5000, 10n)}
.save v(vref) v(vok)

.control
set wr_singlescale
set wr_vecnames
tran $&print_step $&stop_time
wrdata ramp.txt v(vref)
echo "release = $&ramp_end" > release.txt
.endc
.end
