* rigor-vref macro top level

.subckt vref_macro vdda vssa dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok
+ vtop_drv vtop_core vpre_drv vpre_sense

xcore vtop_core na nb trh vref vhalf vssa vref_core
xtrim trh nb s0 s1 s2 s3 s4 s5 vpre_drv vssa vref_trim
xota vcore vtop_drv na nb gb ipre pdi pdbi vssa vref_ota
xprereg vdda vpre_drv vpre_sense vhalf ga ipre pdi pdbi vssa vref_prereg
xfilter vpre_drv vcore vssa vref_filter
xstartup vdda dvdd vcore vref ga gb pdv pdi pdbi vok vssa vref_startup

* input level shifters
xlspd pd pdv pdvb vdda dvdd vssa vref_lshift
xls0 trim0 t0 s0 vpre_drv dvdd vssa vref_lshift
xls1 trim1 t1 s1 vpre_drv dvdd vssa vref_lshift
xls2 trim2 t2 s2 vpre_drv dvdd vssa vref_lshift
xls3 trim3 t3 s3 vpre_drv dvdd vssa vref_lshift
xls4 trim4 t4 s4 vpre_drv dvdd vssa vref_lshift
xls5 trim5 t5 s5 vpre_drv dvdd vssa vref_lshift

* estimated wire loads, 0.1 fF per um of route
cw_vtop vtop_core vssa 8f
cw_na na vssa 6f
cw_nb nb vssa 6f
cw_trh trh vssa 3f
cw_vref vref vssa 15f
cw_vhalf vhalf vssa 20f
cw_gb gb vssa 20f
cw_ga ga vssa 20f
cw_ipre ipre vssa 25f
cw_vpre vpre_drv vssa 30f
cw_vsense vpre_sense vssa 10f
cw_vcore vcore vssa 30f
cw_pdi pdi vssa 50f
cw_pdbi pdbi vssa 50f
cw_pdv pdv vssa 20f
cw_vok vok vssa 20f
cw_s0 s0 vssa 15f
cw_s1 s1 vssa 15f
cw_s2 s2 vssa 15f
cw_s3 s3 vssa 15f
cw_s4 s4 vssa 15f
cw_s5 s5 vssa 15f
.ends vref_macro

.subckt vref_top vdda vssa dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok
xmacro vdda vssa dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok
+ vtop vtop vpre vpre vref_macro
.ends vref_top
