rigor-vref supply rejection, trimmed part
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
vsup vsrc 0 dc {vdd} ac 1
vpd pd_src 0 0
.csparam supply={vdd}

.control
* successive-approximation trim at 5.0 V: leaves vref within one step below 1.200 V
alter vsup dc = 5.0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = $&dvdd_level
op
let vr = v(vref)
if vr > 1.2
  alter vtrim5 dc = 0
end
alter vtrim4 dc = $&dvdd_level
op
let vr = v(vref)
if vr > 1.2
  alter vtrim4 dc = 0
end
alter vtrim3 dc = $&dvdd_level
op
let vr = v(vref)
if vr > 1.2
  alter vtrim3 dc = 0
end
alter vtrim2 dc = $&dvdd_level
op
let vr = v(vref)
if vr > 1.2
  alter vtrim2 dc = 0
end
alter vtrim1 dc = $&dvdd_level
op
let vr = v(vref)
if vr > 1.2
  alter vtrim1 dc = 0
end
alter vtrim0 dc = $&dvdd_level
op
let vr = v(vref)
if vr > 1.2
  alter vtrim0 dc = 0
end

alter vsup dc = $&supply
op
let trimmed = v(vref)
echo "vref_trimmed_v = $&trimmed"
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
wrdata psrr.txt v(vsrc) v(vdda) v(xdut.vpre) v(xdut.xmacro.vcore) v(xdut.vtop) v(vref)
.endc
.end
