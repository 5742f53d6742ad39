rigor-vref supply ramp from zero
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param tramp=1e-5
.param record=200u
.param tfall=10u
.param hold=20u
.param step={min(max(tramp/2000, 50n), 5u)}
.param pace=100n
.param fall_pace=200n
.param wake_start=1
.param wake_span=100u
vsup vsrc 0 pwl(0 0 {tramp} {vdd} {tramp+record} {vdd} {tramp+record+tfall} 0 {tramp+record+tfall+hold} 0)
vpd pd_src 0 0

* the edges of these zero-volt pulses are breakpoints, which keep the step short where the macro
* starts up and while the supply falls: a long step there lands on false states of the resistor model
vpace_wake pace_wake 0 pulse(0 0 {wake_start} {pace} {pace} {pace} {4*pace} {ceil(wake_span/(4*pace))})
vpace_fall pace_fall 0 pulse(0 0 {tramp+record} {fall_pace} {fall_pace} {fall_pace} {4*fall_pace}
+ {ceil((tfall+hold)/(4*fall_pace))})

* trapezoidal steps of 50 ns and more land on false states during the start-up kick
.option method=gear trtol=1
.csparam ramp_end={tramp}
.csparam fall_start={tramp+record}
.csparam stop_time={tramp+record+tfall+hold}
.csparam max_step={step}
.save v(vref) v(vok) v(vdda) v(dvdd) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore)

.control
set strict_errorhandling
set wr_singlescale
set wr_vecnames

* every node starts at 0 V, which is the true state with vdda at 0: the operating point that gmin
* stepping finds there makes the first 30 us of a slow ramp take minutes at ff_hot

* a slow ramp runs twice: first with long steps until vref or vpre shows the start-up, then again
* with the step held short from 20 us before it
if max_step > 100e-9
  stop when v(vref) > 0.2
  stop when v(vref) < -0.2
  stop when v(xdut.vpre) > 0.2
  stop when v(xdut.vpre) < -0.2
  tran $&max_step $&fall_start 0 $&max_step uic
  delete all
  let stopped = time[length(time)-1]
  if stopped < fall_start - 1e-9
    let start = stopped - 20e-6
    echo "start-up seen at $&stopped s"
    alterparam wake_start = $&start
    reset
  end
end

tran $&max_step $&stop_time 0 $&max_step uic
wrdata ramp.txt v(vref) v(vok) v(vdda) v(dvdd) v(xdut.vtop) v(xdut.vpre) v(xdut.xmacro.vcore)
echo "release = $&ramp_end" > release.txt
echo "fall = $&fall_start" >> release.txt
.endc
.end
