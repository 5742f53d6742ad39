v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -50 100 -50 100 50 -100 50 -100 -50 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=in dir=in}
L 4 -120 -20 -100 -20 {}
T {in} -95 -27 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=out dir=out}
L 4 120 -20 100 -20 {}
T {out} 95 -27 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=outb dir=out}
L 4 120 0 100 0 {}
T {outb} 95 -7 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vhi dir=inout}
L 4 120 20 100 20 {}
T {vhi} 95 13 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=dvdd dir=inout}
L 4 -120 0 -100 0 {}
T {dvdd} -95 -7 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vssa dir=inout}
L 4 -120 20 -100 20 {}
T {vssa} -95 13 0 0 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 55 0 0 0.25 0.25 {hcenter=true}
