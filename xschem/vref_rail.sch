v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current reference, a veb over rt as in the core ota's tail, 0.75 uA at 27 C} 0 -70 0 0 0.2 0.2 {}
T {5 Meg, 0.2 uA} 0 -40 0 0 0.2 0.2 {}
T {four times mpb on vpre, 3 uA; at ss_cold mpr leaves saturation and the rail sits just under vpre} 0 530 0 0 0.2 0.2 {}
T {nfet diode over a pnp: the switches' threshold over the ladder's vbe, so their overdrive is this diode's} 900 -70 0 0 0.2 0.2 {}
T {vpre charges the rail while the kick pulls, and some 2 us after it at 2.7 V, so the gate filters are full} 1400 -70 0 0 0.2 0.2 {}
T {when it lets go; after that the rail no longer follows vref} 1400 -40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=vpre}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=kick}
C {devices/opin.sym} -200 -310 0 0 {name=p4 lab=vgt}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=RR
L=680
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MTD
L=2
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -20 200 0 0 {name=l4 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 20 200 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 0 400 0 0 {name=QT
model=pnp_05v5_W3p40L3p40
spiceprefix=X
m=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l8 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} -20 400 0 0 {name=l9 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 430 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MPB
L=2
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l12 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 320 0 0 1 {name=l14 sig_type=std_logic lab=vpre}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=MTS
L=2
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 200 0 0 {name=l15 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 320 170 0 1 {name=l16 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 230 0 1 {name=l17 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 320 200 0 1 {name=l18 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 400 0 0 {name=RT
L=126
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 370 0 1 {name=l19 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 300 430 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 280 400 0 0 {name=l21 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 600 0 0 {name=MPR
L=2
W=16
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 600 0 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 630 0 1 {name=l23 sig_type=std_logic lab=vgt}
C {devices/lab_pin.sym} 320 570 0 1 {name=l24 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 320 600 0 1 {name=l25 sig_type=std_logic lab=vpre}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MNR
L=2
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=vgt}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l27 sig_type=std_logic lab=vgt}
C {devices/lab_pin.sym} 920 30 0 1 {name=l28 sig_type=std_logic lab=qr}
C {devices/lab_pin.sym} 920 0 0 1 {name=l29 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 900 200 0 0 {name=QR
model=pnp_05v5_W3p40L3p40
spiceprefix=X
m=1}
C {devices/lab_pin.sym} 920 170 0 1 {name=l30 sig_type=std_logic lab=qr}
C {devices/lab_pin.sym} 880 200 0 0 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 920 230 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MPI
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l33 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l34 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=MNI
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l37 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l38 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=CKD model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l41 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l42 sig_type=std_logic lab=vssa}
T {0.5 pF, with the weak mpi it holds mpk on about 2 us past the kick} 1700 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MPK
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l43 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l44 sig_type=std_logic lab=vgt}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l45 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l46 sig_type=std_logic lab=vpre}
