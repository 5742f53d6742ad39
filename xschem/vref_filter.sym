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
L 4 100 -20 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -20 {}
T {@symname} -60 65 0 0 0.3 0.3 {}
T {@name} 60 -40 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vpre dir=inout}
L 7 -120 0 -100 0 {}
T {vpre} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vcore dir=inout}
L 7 -120 20 -100 20 {}
T {vcore} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vssa dir=inout}
L 7 -120 40 -100 40 {}
T {vssa} -95 34 0 0 0.2 0.2 {}
