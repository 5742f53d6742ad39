rigor-vref supply rejection, trimmed part
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param supply={vdd}
vsup vsrc 0 dc {supply} ac 1
vpd pd_src 0 0
.options reltol=1e-5
.csparam corner_supply={vdd}

.control
set strict_errorhandling
optran 1 0 0 0 1u 0
set filetype=ascii
alterparam nodeset_temp = $temp

* successive-approximation trim at 5.0 V: leaves vref within one step below 1.200 V
alterparam supply = 5.0
alterparam nodeset_vdd = 5.0
let trial = 0
let weight = 32
while weight >= 1
  let trial = trial + weight
  alterparam code = $&trial
  reset
  op
  let vr = v(vref)
  if vr > 1.2
    let trial = trial - weight
  end
  let weight = weight / 2
end

alterparam code = $&trial
alterparam supply = $&corner_supply
alterparam nodeset_vdd = $&corner_supply
reset
op
write op_trimmed.raw
let trimmed = v(vref)
echo "trim_code = $&trial"
echo "vref_trimmed_v = $&trimmed"
set wr_singlescale
set wr_vecnames
ac dec 40 10 100meg
wrdata psrr.txt v(vsrc) v(vdda) v(xdut.vpre) v(xdut.xmacro.vcore) v(xdut.vtop) v(vref)
.endc
.end
