* stand-in for the macro in the tests of the transient benches
* vref follows a 1.2 V target through one time constant, tau; the target is on while pd is low and
* vdda is above 2 V, and it moves by drift volts a second; from runaway_at on, vref reads 44.7 V
.param tau=10u drift=0 runaway_at=1

.subckt stand_in_core vdda vssa
bcore vcore vssa v=0.45*v(vdda)
.ends stand_in_core

.subckt vref_top vdda vssa dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok
xmacro vdda vssa stand_in_core
btop vtop vssa v=1.01*v(vref)
bpre vpre vssa v=min(2.08*v(vref), v(vdda))

btarget target vssa v=(v(pd) < 0.5*v(dvdd) && v(vdda) > 2) ? 1.2+drift*time : 0
rfollow target follow {tau/10p}
cfollow follow vssa 10p
bout vref vssa v=time < runaway_at ? v(follow) : 44.7
bok vok vssa v=v(vref) > 1.1 ? v(dvdd) : 0

* 50 uA from vdda when active and 1 uA in power-down, 1 uA from dvdd
bload vdda vssa i=v(pd) < 0.5*v(dvdd) ? 50u : 1u
rlogic dvdd vssa 1.8meg
.ends vref_top
