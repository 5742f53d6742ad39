v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -370 0 0 {name=p2 lab=out}
C {devices/opin.sym} -200 -340 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=vhi}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=dvdd}
C {devices/iopin.sym} -200 -250 0 0 {name=p6 lab=vssa}
T {input inverter on dvdd} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {thick oxide, no dvdd core device} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=M2
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=dvdd}
T {2x for a balanced trip point} 220 50 0 0 0.2 0.2 {}
T {latch} 0 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M3
L=0.5
W=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {3 um beats the load 40:1 at ss -40 C 5.5 V} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 400 0 0 {name=M4
L=0.5
W=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 370 0 1 {name=l13 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 240 400 0 0 {name=l14 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 280 430 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 280 400 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {matches M3} 220 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 400 0 0 {name=M5
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 370 0 1 {name=l17 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 500 400 0 0 {name=l18 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 540 430 0 1 {name=l19 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 540 400 0 1 {name=l20 sig_type=std_logic lab=vhi}
T {long load, 5 uA at 5.5 V} 480 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 400 0 0 {name=M6
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 800 370 0 1 {name=l21 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 760 400 0 0 {name=l22 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 800 430 0 1 {name=l23 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 800 400 0 1 {name=l24 sig_type=std_logic lab=vhi}
T {matches M5} 740 450 0 0 0.2 0.2 {}
T {output inverters on vhi} 0 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=M7
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 800 0 0 {name=l26 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 20 830 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 800 0 1 {name=l28 sig_type=std_logic lab=vssa}
T {drives a switch gate} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 800 0 0 {name=M8
L=0.5
W=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 770 0 1 {name=l29 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 240 800 0 0 {name=l30 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 280 830 0 1 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 800 0 1 {name=l32 sig_type=std_logic lab=vhi}
T {edges under 25 ns into 0.5 pF} 220 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 800 0 0 {name=M9
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 770 0 1 {name=l33 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 500 800 0 0 {name=l34 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 540 830 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 540 800 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {matches M7} 480 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 800 0 0 {name=M10
L=0.5
W=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 800 770 0 1 {name=l37 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 760 800 0 0 {name=l38 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 800 830 0 1 {name=l39 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 800 800 0 1 {name=l40 sig_type=std_logic lab=vhi}
T {matches M8} 740 850 0 0 0.2 0.2 {}
