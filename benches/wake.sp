rigor-vref wake-up from power-down with the supply up
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param release=5u
vsup vsrc 0 {vdd}
vpd pd_src 0 pwl(0 {dvdd} {release} {dvdd} {release+10n} 0)
.csparam release_time={release}
.save v(vref) v(vok)

.control
set wr_singlescale
set wr_vecnames
tran 10n 205u
wrdata wake.txt v(vref)
echo "release = $&release_time" > release.txt
.endc
.end
