* starting point near the regulating state, so the operating point never lands
* on the zero-current state or on a false point of the xhigh_po resistors
.nodeset v(xdut.vtop)=1.215 v(vref)=1.2 v(xdut.vpre)=2.5 v(xdut.xmacro.vcore)=2.42
.nodeset v(xdut.xmacro.na)=0.73 v(xdut.xmacro.nb)=0.73 v(xdut.xmacro.vhalf)=0.6
.nodeset v(xdut.xmacro.gb)=1.4 v(xdut.xmacro.ga)={vdd-1.3} v(xdut.xmacro.ipre)={vdd-1.2}
.nodeset v(xdut.xmacro.pdi)=0 v(xdut.xmacro.pdbi)={vdd}
