* starting point near the regulating state, so the operating point never lands
* on the zero-current state or on a false point of the xhigh_po resistors
.nodeset v(core_x)=1.215 v(core_y)=1.215 v(vref)=1.2 v(pre_x)=2.5 v(pre_y)=2.5 v(xdut.vcore)=2.42
.nodeset v(xdut.na)=0.73 v(xdut.nb)=0.73 v(xdut.vhalf)=0.6
.nodeset v(xdut.gb)=1.4 v(xdut.ga)={vdd-1.3} v(xdut.ipre)={vdd-1.2}
.nodeset v(xdut.pdi)=0 v(xdut.pdbi)={vdd}
