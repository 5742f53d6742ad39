rigor-vref supply ripple transients
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param amplitude=0.05 tone=100
* the trough sits at the corner's supply with zero slope, so each tone starts from the operating point
vsup vsrc 0 dc {vdd} sin({vdd+amplitude} {amplitude} {tone} 0 0 -90)
vpd pd_src 0 0
.options reltol=1e-6 vntol=1e-9

.control
* newton only: a failed operating point stops the run with no figure
set strict_errorhandling
optran 1 0 0 0 1u 0
set filetype=ascii
set wr_singlescale
set wr_vecnames
alterparam nodeset_temp = $temp
reset
op
write op_start.raw

* reset drops the save list, so it follows every reset below

* floor: no ripple, the 100 hz window and step
alterparam amplitude = 0
reset
save v(vsrc) v(vdda) v(vref) v(vok) v(dvdd)
op
tran 100u 20m 0 100u
wrdata tran_floor.txt v(vsrc) v(vdda) v(vref) v(vok) v(dvdd)

* 100 hz: one period to settle, one measured
alterparam amplitude = 0.05
reset
save v(vsrc) v(vdda) v(vref) v(vok) v(dvdd)
op
tran 100u 20m 0 100u
wrdata tran_100hz.txt v(vsrc) v(vdda) v(vref) v(vok) v(dvdd)

* 1 mhz: twenty periods to settle, since the loops ring for about 15 us
alterparam tone = 1e6
reset
save v(vsrc) v(vdda) v(vref) v(vok) v(dvdd)
op
tran 10n 21u 0 10n
wrdata tran_1mhz.txt v(vsrc) v(vdda) v(vref) v(vok) v(dvdd)

* 200 khz, inside the band that the pre-regulator passes: twelve periods, 125 steps each
alterparam tone = 2e5
reset
save v(vsrc) v(vdda) v(vref) v(vok) v(dvdd)
op
tran 40n 60u 0 40n
wrdata tran_200khz.txt v(vsrc) v(vdda) v(vref) v(vok) v(dvdd)
.endc
.end
