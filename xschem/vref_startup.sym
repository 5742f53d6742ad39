v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vdda dir=inout}
L 4 -120 -50 -100 -50 {}
T {vdda} -95 -57 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=dvdd dir=inout}
L 4 -120 -30 -100 -30 {}
T {dvdd} -95 -37 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vcore dir=inout}
L 4 -120 -10 -100 -10 {}
T {vcore} -95 -17 0 0 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=vref dir=inout}
L 4 120 -50 100 -50 {}
T {vref} 95 -57 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vhalf dir=inout}
L 4 120 -30 100 -30 {}
T {vhalf} 95 -37 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=ga dir=inout}
L 4 120 70 100 70 {}
T {ga} 95 63 0 1 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=ipre dir=inout}
L 4 -120 50 -100 50 {}
T {ipre} -95 43 0 0 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=gb dir=inout}
L 4 120 -10 100 -10 {}
T {gb} 95 -17 0 1 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=pd dir=in}
L 4 -120 10 -100 10 {}
T {pd} -95 3 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=pdi dir=out}
L 4 120 10 100 10 {}
T {pdi} 95 3 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=pdbi dir=out}
L 4 120 30 100 30 {}
T {pdbi} 95 23 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=vok dir=out}
L 4 120 50 100 50 {}
T {vok} 95 43 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=kick dir=out}
L 4 120 90 100 90 {}
T {kick} 95 83 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=tnok dir=in}
L 4 120 110 100 110 {}
T {tnok} 95 103 0 1 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vssa dir=inout}
L 4 -120 30 -100 30 {}
T {vssa} -95 23 0 0 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.25 0.25 {hcenter=true}
