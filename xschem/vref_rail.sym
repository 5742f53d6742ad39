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
L 4 100 -20 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -20 {}
T {@symname} -60 105 0 0 0.3 0.3 {}
T {@name} 60 -40 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdda dir=inout}
L 7 -120 0 -100 0 {}
T {vdda} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vpre dir=inout}
L 7 -120 20 -100 20 {}
T {vpre} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=kick dir=in}
L 7 -120 40 -100 40 {}
T {kick} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vgt dir=out}
L 7 -120 60 -100 60 {}
T {vgt} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vssa dir=inout}
L 7 -120 80 -100 80 {}
T {vssa} -95 74 0 0 0.2 0.2 {}
