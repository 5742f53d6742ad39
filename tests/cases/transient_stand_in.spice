* stand-in for the macro in the tests of the transient benches
* vref follows a 1.2 V target through one time constant, tau; the target is on while pd is low and
* vdda is above 2 V, and it moves by drift volts a second; from runaway_at on, vref reads 44.7 V
.param tau=10u drift=0 runaway_at=1

* the kick pulls from 5 to 8 us; the ota's pair takes 1.1 V above na and the tail device 0.4 V
.subckt stand_in_tail_device d g s b
msky130_fd_pr__pfet_g5v0d10v5 d g s b stand_in_pmos w=10u l=1u
.model stand_in_pmos pmos level=1 vto=-0.8 kp=50u
.ends stand_in_tail_device

.subckt stand_in_ota vcore vssa
btail tail vssa v=max(0.3*v(vcore)+1.1, 0)
bgate gate vssa v=max(v(vcore)-1.2, 0)
* drain on vcore, so the device reports its saturation voltage and draws nothing
xmtail vcore gate vcore vcore stand_in_tail_device
.ends stand_in_ota

.subckt stand_in_core vdda vssa
bcore vcore vssa v=0.45*v(vdda)
bkick kick vssa v=(time > 5u && time < 8u) ? v(vdda) : 0
bna na vssa v=0.3*v(vcore)
xota vcore vssa stand_in_ota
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
