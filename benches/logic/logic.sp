rigor-vref controller with the macro's model
* the controller's RTL runs in Icarus (vref_ctrl.vvp) and the macro is its Verilog-A model (vref.osdi),
* both placed in the run folder beside this deck

* the specification's lowest supply, where a brown-out is nearest
.param supply=2.7
.param dvdd_level=1.8
.param period={1/4.8e6}
.param edge=2n

* the model's card, fitted by the bench from the transistors, and dip_low, 0.1 V below the
* supply at which the card's vok falls
.include model_card.spice

* schedule: the model's vok rises some 64 us after pd falls at tt, or after vdda leaves dropout,
* and ready 40 us after that
.param release=2u
.param write_idle=10u
.param wake=30u
.param write_active=170u
* the model's vref follows a change in supply slope by about 0.16 mV per mV/us while vok is still
* high, so the dip's edges are slow enough to keep vref inside the band that ready promises
.param dip=185u
.param dip_edge=120u
.param dip_hold=5u
.param sleep=560u
.param brownout=565u
.param brownout_low=1.5
.param late_wake=570u
.param late_supply=615u
.param late_ramp=20u
.param stop=805u

* supplies: vdda comes up once reset holds pd high, so the operating point has the macro off
vsup vsrc 0 pwl(0 0 200n 0 1.2u {supply}
+ {dip} {supply} {dip+dip_edge} {dip_low} {dip+dip_edge+dip_hold} {dip_low} {dip+2*dip_edge+dip_hold} {supply}
+ {brownout} {supply} {brownout+1u} {brownout_low}
+ {late_supply} {brownout_low} {late_supply+late_ramp} {supply})
rsup vsrc vdda 10
vdvdd dvdd 0 {dvdd_level}

* macro
ndut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_model
cload vref 0 5p

* clock and host, with real edges
vclk clock_a 0 pulse(0 {dvdd_level} {period/2} {edge} {edge} {period/2-edge} {period})
vrst rst_a 0 pwl(0 {dvdd_level} 10n {dvdd_level} {10n+edge} 0 {release} 0 {release+edge} {dvdd_level})
ven enable_a 0 pwl(0 0 {wake} 0 {wake+edge} {dvdd_level}
+ {sleep} {dvdd_level} {sleep+edge} 0 {late_wake} 0 {late_wake+edge} {dvdd_level})
vwr write_a 0 pwl(0 0
+ {write_idle} 0 {write_idle+edge} {dvdd_level} {write_idle+1u} {dvdd_level} {write_idle+1u+edge} 0
+ {write_active} 0 {write_active+edge} {dvdd_level} {write_active+1u} {dvdd_level} {write_active+1u+edge} 0)

* data 40 for the write in power-down, 20 for the write while active
vd5 data5_a 0 pwl(0 0 {write_idle-0.5u} 0 {write_idle-0.5u+edge} {dvdd_level} {write_idle+1.5u} {dvdd_level}
+ {write_idle+1.5u+edge} 0)
vd4 data4_a 0 pwl(0 0 {write_active-0.5u} 0 {write_active-0.5u+edge} {dvdd_level} {write_active+1.5u} {dvdd_level}
+ {write_active+1.5u+edge} 0)
vd3 data3_a 0 pwl(0 0 {write_idle-0.5u} 0 {write_idle-0.5u+edge} {dvdd_level} {write_idle+1.5u} {dvdd_level}
+ {write_idle+1.5u+edge} 0)
vd2 data2_a 0 pwl(0 0 {write_active-0.5u} 0 {write_active-0.5u+edge} {dvdd_level} {write_active+1.5u} {dvdd_level}
+ {write_active+1.5u+edge} 0)
vd1 data1_a 0 0
vd0 data0_a 0 0

* controller
ahost [clock_a rst_a enable_a write_a data5_a data4_a data3_a data2_a data1_a data0_a vok]
+ [clock rst_n enable trim_write data5 data4 data3 data2 data1 data0 vok_d] to_logic
.model to_logic adc_bridge in_low={dvdd_level/2} in_high={dvdd_level/2}
actrl [clock rst_n enable trim_write data5 data4 data3 data2 data1 data0 vok_d]
+ [pd_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d ready_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["vref_ctrl.vvp"]
aout [pd_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d ready_d]
+ [pd trim5 trim4 trim3 trim2 trim1 trim0 ready] to_macro
.model to_macro dac_bridge out_low=0 out_high={dvdd_level} out_undef={dvdd_level/2} t_rise=3n t_fall=3n

.save v(vref) v(vok) v(vdda) v(pd) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.csparam dvdd_value={dvdd_level}
.csparam release_time={release}
.csparam write_idle_time={write_idle}
.csparam wake_time={wake}
.csparam write_active_time={write_active}
.csparam dip_time={dip}
.csparam sleep_time={sleep}
.csparam brownout_time={brownout}
.csparam late_wake_time={late_wake}
.csparam late_supply_time={late_supply}
.csparam stop_time={stop}

.control
pre_osdi vref.osdi
set strict_errorhandling
set wr_singlescale
set wr_vecnames
option numdgt=10
* a bridge sees an analog crossing only at a time point, so the step cap sets how finely ready's drop is timed
tran 10n $&stop_time 0 10n
wrdata logic.txt v(vref) v(vok) v(vdda) v(pd) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
echo "dvdd = $&dvdd_value" > schedule.txt
echo "release = $&release_time" >> schedule.txt
echo "write_idle = $&write_idle_time" >> schedule.txt
echo "wake = $&wake_time" >> schedule.txt
echo "write_active = $&write_active_time" >> schedule.txt
echo "dip = $&dip_time" >> schedule.txt
echo "sleep = $&sleep_time" >> schedule.txt
echo "brownout = $&brownout_time" >> schedule.txt
echo "late_wake = $&late_wake_time" >> schedule.txt
echo "late_supply = $&late_supply_time" >> schedule.txt
echo "stop = $&stop_time" >> schedule.txt
.endc
.end
