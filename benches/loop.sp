rigor-vref loop gain of the core and the pre-regulator
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset_macro.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok
+ core_x core_y vpre pre_x pre_y vref_macro
vsup vsrc 0 {vdd}
vpd pd_src 0 0
.options reltol=1e-5

* tian probes, both idle at dc: the core loop broken at vtop, the pre-regulator's at the pass
* device's gate, where its own path and the one through the core, vref and vhalf both open
vi_core core_x core_y dc 0 ac 0
ii_core 0 core_x dc 0 ac 0
vi_pre pre_x pre_y dc 0 ac 0
ii_pre 0 pre_x dc 0 ac 0

.control
set strict_errorhandling
optran 1 0 0 0 1u 0
set filetype=ascii
alterparam nodeset_temp = $temp
reset
op
write op_start.raw
set wr_singlescale
set wr_vecnames
alter vi_core ac = 1
ac dec 20 1 10g
wrdata core_voltage.txt v(core_x) i(vi_core)
alter vi_core ac = 0
alter ii_core ac = 1
ac dec 20 1 10g
wrdata core_current.txt v(core_x) i(vi_core)
alter ii_core ac = 0
alter vi_pre ac = 1
ac dec 20 1 10g
wrdata pre_voltage.txt v(pre_x) i(vi_pre)
alter vi_pre ac = 0
alter ii_pre ac = 1
ac dec 20 1 10g
wrdata pre_current.txt v(pre_x) i(vi_pre)
.endc
.end
