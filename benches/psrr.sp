rigor-vref supply rejection, trimmed part
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
vsup vsrc 0 dc {vdd} ac 1
vpd pd_src 0 0
.csparam supply={vdd}

.control
* newton from the nodesets often fails on the xhigh_po model, and then the
* operating point comes from a 20 us supply ramp and 130 us of settling
optran 1 0 0 500n 150u 20u
* successive-approximation trim at 5.0 V: leaves vref within one step below 1.200 V
alter vsup dc = 5.0
let trial = 0
let weight = 32
while weight >= 1
  let trial = trial + weight
  alter vcode dc = $&trial
  op
  let vr = v(vref)
  if vr > 1.2
    let trial = trial - weight
  end
  let weight = weight / 2
end
alter vcode dc = $&trial
alter vsup dc = $&supply
op
let trimmed = v(vref)
echo "trim_code = $&trial"
echo "vref_trimmed_v = $&trimmed"
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
wrdata psrr.txt v(vsrc) v(vdda) v(xdut.vpre) v(xdut.xmacro.vcore) v(xdut.vtop) v(vref)
.endc
.end
