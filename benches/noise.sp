rigor-vref output noise at the operating point (small-signal estimate)
.include $ROOT/spice/vref_top.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
vsup vsrc 0 dc {vdd} ac 1
vpd pd_src 0 0
.options reltol=1e-5

* klu is left off: it breaks .noise
.control
set strict_errorhandling
optran 1 0 0 0 1u 0
set filetype=ascii
alterparam nodeset_temp = $temp
reset
op
write op_noise.raw

* squared densities, so that a negative total reads as negative and not as nan
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(vref) vsup dec 20 0.1 10meg
setplot noise1
wrdata noise.txt onoise_spectrum

* every device's share on a coarser grid: negative shares of fully-on switches and the
* heads of res_xhigh_po, from which noise.py scales the body noise that ngspice leaves out
noise v(vref) vsup dec 4 0.1 10meg 1
setplot noise3
wrdata contributions.txt all

* the head values and the body expressions of every res_xhigh_po, from the expanded circuit;
* sed writes the file itself, because ngspice takes a '>' on a shell line as its own
listing e > listing.txt
shell sed -n -e /rend[12]/wxhigh_po.txt -e /brbody/wxhigh_po.txt listing.txt
shell rm -f listing.txt
.endc
.end
