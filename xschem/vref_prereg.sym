v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -20 {}
T {@symname} -60 185 0 0 0.3 0.3 {}
T {@name} 60 -40 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdda dir=inout}
L 7 -120 0 -100 0 {}
T {vdda} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vpre dir=inout}
L 7 -120 20 -100 20 {}
T {vpre} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vsense dir=inout}
L 7 -120 40 -100 40 {}
T {vsense} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vhalf dir=inout}
L 7 -120 60 -100 60 {}
T {vhalf} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=ga dir=inout}
L 7 -120 80 -100 80 {}
T {ga} -95 74 0 0 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=gp dir=inout}
L 7 120 80 100 80 {}
T {gp} 95 74 0 1 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=ipre dir=inout}
L 7 -120 100 -100 100 {}
T {ipre} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=pdi dir=inout}
L 7 -120 120 -100 120 {}
T {pdi} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=pdbi dir=inout}
L 7 -120 140 -100 140 {}
T {pdbi} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=vssa dir=inout}
L 7 -120 160 -100 160 {}
T {vssa} -95 154 0 0 0.2 0.2 {}
