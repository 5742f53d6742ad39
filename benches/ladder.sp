rigor-vref trim ladder resistance at every code
xdut trh nb s0 s1 s2 s3 s4 s5 von vssa vref_trim
.param idrive = 5u
vssa vssa 0 0
idrive 0 trh {idrive}

.include $ROOT/build/netlist/vref_rail.spice
.include $ROOT/benches/gate_rail.spice
xrail von foot gate_rail
.nodeset v(von)=2.0 v(foot)=0.73 v(xrail.xrail.pb)=1.4 v(xrail.xrail.rr)=1.7 v(xrail.xrail.qt)=0.63 v(xrail.xrail.rt)=0.63 v(xrail.xrail.qr)=0.7
enb nb 0 foot 0 1

* a bit is a drop of about 1.3 mV, and the default reltol left steps a third off
.options reltol=1e-7 vntol=1e-10
* newton from zero puts a huge first step on trh behind the current source
.nodeset v(trh)=0.9

* gate levels from the code; the half keeps floor() clear of rounding at whole codes
vcode code 0 0
bs0 s0 0 v = v(von) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bs1 s1 0 v = v(von) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bs2 s2 0 v = v(von) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bs3 s3 0 v = v(von) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bs4 s4 0 v = v(von) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bs5 s5 0 v = v(von) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

.control
* newton only at every code, and a point that fails stops the run
set strict_errorhandling
optran 1 0 0 0 1u 0
dc vcode 0 63 1
let codes = length(v(code))
if codes <> 64
  echo "Error: $&codes of 64 codes solved"
  quit 1
end

let r = (v(trh) - v(nb)) / 5e-6
let lsb = (r[0] - r[63]) / 63
let steps = r[0,62] - r[1,63]
let dnl = abs(steps / lsb - 1)
let dnl_lsb = vecmax(dnl)
let r0 = r[0]
let r63 = r[63]
echo "r0_ohm = $&r0"
echo "r63_ohm = $&r63"
echo "lsb_ohm = $&lsb"
echo "dnl_lsb = $&dnl_lsb"
.endc
.end
