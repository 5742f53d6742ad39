rigor-vref trim ladder resistance at every code
xdut trh nb s0 s1 s2 s3 s4 s5 von vssa vref_trim
* the trim shifters swing to vpre, 2.5 V unless vdda is within the pass device's 0.2 V of it
.param vdda = {vdd}
.param vgate = {min(2.5, vdda - 0.2)}
.param idrive = 5u
vssa vssa 0 0
vnb nb 0 0.8
idrive 0 trh {idrive}
von von 0 {vgate}

* a bit is a drop of about 1.3 mV at 0.8 V, and the default reltol left steps a third off
.options reltol=1e-7 vntol=1e-10
* newton from zero puts a huge first step on trh behind the current source
.nodeset v(trh)=0.9

* gate levels from the code; the half keeps floor() clear of rounding at whole codes
vcode code 0 0
bs0 s0 0 v = {vgate} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bs1 s1 0 v = {vgate} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bs2 s2 0 v = {vgate} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bs3 s3 0 v = {vgate} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bs4 s4 0 v = {vgate} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bs5 s5 0 v = {vgate} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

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
