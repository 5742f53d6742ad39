* rigor-vref macro top level

.subckt vref_macro vdda vssa dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok
+ vtop_drv vtop_core vpre ga_drv ga_gate

xcore vtop_core na nb trh vref vhalf vssa vref_core
xtrim trh nb s0 s1 s2 s3 s4 s5 vpre vssa vref_trim
xota vcore vtop_drv na nb gb ipre pdi pdbi kick tnok vssa vref_ota
xprereg vdda vpre vpre vhalf ga_drv ga_gate ipre pdi pdbi vssa vref_prereg
xfilter vpre vcore vssa vref_filter
xstartup vdda dvdd vcore vref vhalf ga_gate ipre gb pdv pdi pdbi vok kick tnok vssa vref_startup

* input level shifters
xlspd pd pdv pdvb vdda dvdd vssa vref_lshift
xls0 trim0 t0 s0 vpre dvdd vssa vref_lshift
xls1 trim1 t1 s1 vpre dvdd vssa vref_lshift
xls2 trim2 t2 s2 vpre dvdd vssa vref_lshift
xls3 trim3 t3 s3 vpre dvdd vssa vref_lshift
xls4 trim4 t4 s4 vpre dvdd vssa vref_lshift
xls5 trim5 t5 s5 vpre dvdd vssa vref_lshift

* estimated wire loads, 0.1 fF per um of route, on the nets of the cells that are not drawn yet;
* vref_core and vref_trim are simulated from their extracted layouts
cw_gb gb vssa 20f
cw_ga ga_gate vssa 20f
cw_ipre ipre vssa 25f
cw_vpre vpre vssa 40f
cw_vcore vcore vssa 30f
cw_pdi pdi vssa 50f
cw_pdbi pdbi vssa 50f
cw_pdv pdv vssa 20f
cw_vok vok vssa 20f
cw_kick kick vssa 20f
cw_tnok tnok vssa 20f
.ends vref_macro

.subckt vref_top vdda vssa dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok
xmacro vdda vssa dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok
+ vtop vtop vpre ga ga vref_macro
.ends vref_top
