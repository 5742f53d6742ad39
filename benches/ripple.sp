rigor-vref supply ripple transients
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param amplitude=0.05 tone=100
* the trough sits at the corner's supply
vsup vsrc 0 dc {vdd} sin({vdd+amplitude} {amplitude} {tone} 0 0 -90)
vpd pd_src 0 0
.options reltol=1e-6 vntol=1e-9
.save v(vsrc) v(vref)

.control
* newton from the nodesets often fails on the xhigh_po model, and then the
* operating point comes from a 20 us supply ramp and 130 us of settling
optran 1 0 0 500n 150u 20u
set wr_singlescale
set wr_vecnames
alterparam amplitude=0
reset
tran 20u 30m
wrdata ripple_floor.txt v(vsrc) v(vref)
alterparam amplitude=0.05
reset
tran 20u 30m
wrdata ripple_100hz.txt v(vsrc) v(vref)
alterparam tone=1e6
reset
tran 2n 20u
wrdata ripple_1mhz.txt v(vsrc) v(vref)
.endc
.end
