v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=dvdd}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=vcore}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=vhalf}
C {devices/iopin.sym} -260 -280 0 0 {name=p20 lab=ga}
C {devices/iopin.sym} -200 -250 0 0 {name=p6 lab=ipre}
C {devices/iopin.sym} -200 -220 0 0 {name=p7 lab=gb}
C {devices/ipin.sym} -200 -190 0 0 {name=p8 lab=pd}
C {devices/opin.sym} -200 -160 0 0 {name=p9 lab=pdi}
C {devices/opin.sym} -200 -130 0 0 {name=p10 lab=pdbi}
C {devices/opin.sym} -200 -100 0 0 {name=p11 lab=vok}
C {devices/iopin.sym} -200 -70 0 0 {name=p12 lab=vssa}
T {bias and supply monitor} 0 -20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MP1
L=20
W=0.84
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {replica of the ota source-gate voltage} -40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 100 0 0 {name=R1
L=1360
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 70 0 0 {name=l5 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 260 130 0 0 {name=l6 sig_type=std_logic lab=rsb}
C {devices/lab_pin.sym} 240 100 0 0 {name=l7 sig_type=std_logic lab=vssa}
T {10 mohm, 0.1 to 0.4 uA over the supply range} 220 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 100 0 0 {name=MN1
L=1
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 70 0 1 {name=l8 sig_type=std_logic lab=rsb}
C {devices/lab_pin.sym} 500 100 0 0 {name=l9 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 540 130 0 1 {name=l10 sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 540 100 0 1 {name=l11 sig_type=std_logic lab=vssa}
T {opens the branch in power-down} 480 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 780 100 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
spiceprefix=X
m=1}
C {devices/lab_pin.sym} 800 70 0 1 {name=l12 sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 760 100 0 0 {name=l13 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 800 130 0 1 {name=l14 sig_type=std_logic lab=vssa}
T {veb replica} 740 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 100 0 0 {name=MP2
L=0.5
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l16 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l17 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l18 sig_type=std_logic lab=vdda}
T {turns every mirror off in power-down} 1000 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 100 0 0 {name=MP3
L=20
W=0.84
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l20 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l21 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l22 sig_type=std_logic lab=vdda}
T {copy into the detector divider} 1260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1560 100 0 0 {name=R2
L=2950
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 70 0 0 {name=l23 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1560 130 0 0 {name=l24 sig_type=std_logic lab=dmid}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l25 sig_type=std_logic lab=vssa}
T {sets the release threshold} 1520 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1820 100 0 0 {name=R3
L=400
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l26 sig_type=std_logic lab=dmid}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l27 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1800 100 0 0 {name=l28 sig_type=std_logic lab=vssa}
T {shorted while locked, about 0.1 v of hysteresis} 1780 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 100 0 0 {name=MN2
L=1
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 70 0 1 {name=l29 sig_type=std_logic lab=dmid}
C {devices/lab_pin.sym} 2060 100 0 0 {name=l30 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 2100 130 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2100 100 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 100 0 0 {name=MN3
L=2
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 70 0 1 {name=l33 sig_type=std_logic lab=lowv}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l34 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 2360 130 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2360 100 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {trips at its own vgs} 2300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 100 0 0 {name=MP4
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 70 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l38 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l39 sig_type=std_logic lab=lowv_s}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {weak pull-up, stacked with mp4b} 2560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 100 0 0 {name=MP4b
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 70 0 1 {name=l41 sig_type=std_logic lab=lowv_s}
C {devices/lab_pin.sym} 2840 100 0 0 {name=l42 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2880 130 0 1 {name=l43 sig_type=std_logic lab=lowv}
C {devices/lab_pin.sym} 2880 100 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=MP5
L=0.5
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 500 0 0 {name=l46 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 530 0 1 {name=l47 sig_type=std_logic lab=lowv}
C {devices/lab_pin.sym} 20 500 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {holds lowv high in power-down} -40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 500 0 0 {name=MNL4
L=2
W=0.42
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 470 0 1 {name=l49 sig_type=std_logic lab=lowb}
C {devices/lab_pin.sym} 240 500 0 0 {name=l50 sig_type=std_logic lab=lowv}
C {devices/lab_pin.sym} 280 530 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 280 500 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 500 0 0 {name=MPL4
L=2
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 470 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 500 500 0 0 {name=l54 sig_type=std_logic lab=lowv}
C {devices/lab_pin.sym} 540 530 0 1 {name=l55 sig_type=std_logic lab=lowb}
C {devices/lab_pin.sym} 540 500 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 500 0 0 {name=MNL5
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 800 470 0 1 {name=l57 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 760 500 0 0 {name=l58 sig_type=std_logic lab=lowb}
C {devices/lab_pin.sym} 800 530 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 800 500 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 500 0 0 {name=MPL5
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l62 sig_type=std_logic lab=lowb}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l63 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 1060 500 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {dvdd detector} 0 780 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 900 0 0 {name=RDV
L=3000
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l65 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 0 930 0 0 {name=l66 sig_type=std_logic lab=nodv}
C {devices/lab_pin.sym} -20 900 0 0 {name=l67 sig_type=std_logic lab=vssa}
T {17 mohm, 0.3 uA at 5.5 v} -40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 900 0 0 {name=MDV
L=1
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 870 0 1 {name=l68 sig_type=std_logic lab=nodv}
C {devices/lab_pin.sym} 240 900 0 0 {name=l69 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 280 930 0 1 {name=l70 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 280 900 0 1 {name=l71 sig_type=std_logic lab=vssa}
T {pulls nodv low once dvdd is up} 220 950 0 0 0.2 0.2 {}
T {power-down logic} 0 1180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=MNL6
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l72 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l73 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l74 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l75 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1300 0 0 {name=MPL6
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1270 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 240 1300 0 0 {name=l77 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 280 1330 0 1 {name=l78 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 280 1300 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1300 0 0 {name=MNL7a
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l80 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l81 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l82 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l83 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1300 0 0 {name=MNL7b
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l84 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l85 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 800 1300 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1300 0 0 {name=MNL7c
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l88 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l89 sig_type=std_logic lab=nodv}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l90 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l91 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1300 0 0 {name=MPL7a
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l93 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1320 1330 0 1 {name=l94 sig_type=std_logic lab=pdbi_s}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 1300 0 0 {name=MPL7b
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1270 0 1 {name=l96 sig_type=std_logic lab=pdbi_s}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l97 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 1580 1330 0 1 {name=l98 sig_type=std_logic lab=pdbi_t}
C {devices/lab_pin.sym} 1580 1300 0 1 {name=l99 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 1300 0 0 {name=MPL7c
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 1270 0 1 {name=l100 sig_type=std_logic lab=pdbi_t}
C {devices/lab_pin.sym} 1800 1300 0 0 {name=l101 sig_type=std_logic lab=nodv}
C {devices/lab_pin.sym} 1840 1330 0 1 {name=l102 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 1840 1300 0 1 {name=l103 sig_type=std_logic lab=vdda}
T {no dvdd, no wake} 1780 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 1300 0 0 {name=MNL8
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1270 0 1 {name=l104 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 2060 1300 0 0 {name=l105 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 2100 1330 0 1 {name=l106 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2100 1300 0 1 {name=l107 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 1300 0 0 {name=MPL8
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1270 0 1 {name=l108 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2320 1300 0 0 {name=l109 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 2360 1330 0 1 {name=l110 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 2360 1300 0 1 {name=l111 sig_type=std_logic lab=vdda}
T {reference detector} 0 1580 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1700 0 0 {name=MN9
L=2
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l112 sig_type=std_logic lab=kdb}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l113 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l114 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l115 sig_type=std_logic lab=vssa}
T {kick detector, trips near 0.8 v of vref} -40 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1700 0 0 {name=MP9
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1670 0 1 {name=l116 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 240 1700 0 0 {name=l117 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 280 1730 0 1 {name=l118 sig_type=std_logic lab=kdb_s}
C {devices/lab_pin.sym} 280 1700 0 1 {name=l119 sig_type=std_logic lab=vdda}
T {weak pull-up, stacked with mp9b} 220 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1700 0 0 {name=MP9b
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1670 0 1 {name=l120 sig_type=std_logic lab=kdb_s}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l121 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 540 1730 0 1 {name=l122 sig_type=std_logic lab=kdb}
C {devices/lab_pin.sym} 540 1700 0 1 {name=l123 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1700 0 0 {name=MP12
L=0.5
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1670 0 1 {name=l124 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 760 1700 0 0 {name=l125 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 800 1730 0 1 {name=l126 sig_type=std_logic lab=kdb}
C {devices/lab_pin.sym} 800 1700 0 1 {name=l127 sig_type=std_logic lab=vdda}
T {holds the detector set in power-down} 740 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1700 0 0 {name=MNL10
L=2
W=0.42
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1670 0 1 {name=l128 sig_type=std_logic lab=okr}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l129 sig_type=std_logic lab=kdb}
C {devices/lab_pin.sym} 1060 1730 0 1 {name=l130 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1060 1700 0 1 {name=l131 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1700 0 0 {name=MPL10
L=2
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1670 0 1 {name=l132 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 1700 0 0 {name=l133 sig_type=std_logic lab=kdb}
C {devices/lab_pin.sym} 1320 1730 0 1 {name=l134 sig_type=std_logic lab=okr}
C {devices/lab_pin.sym} 1320 1700 0 1 {name=l135 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1700 0 0 {name=MNL11a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1670 0 1 {name=l136 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1540 1700 0 0 {name=l137 sig_type=std_logic lab=okr}
C {devices/lab_pin.sym} 1580 1730 0 1 {name=l138 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1580 1700 0 1 {name=l139 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 1700 0 0 {name=MNL11b
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 1670 0 1 {name=l140 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1800 1700 0 0 {name=l141 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 1840 1730 0 1 {name=l142 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1840 1700 0 1 {name=l143 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 1700 0 0 {name=MPL11a
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1670 0 1 {name=l144 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2060 1700 0 0 {name=l145 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 2100 1730 0 1 {name=l146 sig_type=std_logic lab=kick_s}
C {devices/lab_pin.sym} 2100 1700 0 1 {name=l147 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 1700 0 0 {name=MPL11b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1670 0 1 {name=l148 sig_type=std_logic lab=kick_s}
C {devices/lab_pin.sym} 2320 1700 0 0 {name=l149 sig_type=std_logic lab=okr}
C {devices/lab_pin.sym} 2360 1730 0 1 {name=l150 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2360 1700 0 1 {name=l151 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 1700 0 0 {name=MNL12
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 1670 0 1 {name=l152 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 2580 1700 0 0 {name=l153 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2620 1730 0 1 {name=l154 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2620 1700 0 1 {name=l155 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 1700 0 0 {name=MPL12
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 1670 0 1 {name=l156 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2840 1700 0 0 {name=l157 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2880 1730 0 1 {name=l158 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 2880 1700 0 1 {name=l159 sig_type=std_logic lab=vdda}
T {floor release detector} 0 2380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2500 0 0 {name=MN10
L=8
W=0.42
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l160 sig_type=std_logic lab=kfb}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l161 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l162 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l163 sig_type=std_logic lab=vssa}
T {ten times weaker, trips about 0.15 v later} -40 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2500 0 0 {name=MP10
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2470 0 1 {name=l164 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 240 2500 0 0 {name=l165 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 280 2530 0 1 {name=l166 sig_type=std_logic lab=kfb_s}
C {devices/lab_pin.sym} 280 2500 0 1 {name=l167 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2500 0 0 {name=MP10b
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2470 0 1 {name=l168 sig_type=std_logic lab=kfb_s}
C {devices/lab_pin.sym} 500 2500 0 0 {name=l169 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 540 2530 0 1 {name=l170 sig_type=std_logic lab=kfb}
C {devices/lab_pin.sym} 540 2500 0 1 {name=l171 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 2500 0 0 {name=MP13
L=0.5
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 800 2470 0 1 {name=l172 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 760 2500 0 0 {name=l173 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 800 2530 0 1 {name=l174 sig_type=std_logic lab=kfb}
C {devices/lab_pin.sym} 800 2500 0 1 {name=l175 sig_type=std_logic lab=vdda}
T {holds the detector set in power-down} 740 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 2500 0 0 {name=MNL13
L=2
W=0.42
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2470 0 1 {name=l176 sig_type=std_logic lab=okf}
C {devices/lab_pin.sym} 1020 2500 0 0 {name=l177 sig_type=std_logic lab=kfb}
C {devices/lab_pin.sym} 1060 2530 0 1 {name=l178 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1060 2500 0 1 {name=l179 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 2500 0 0 {name=MPL13
L=2
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 2470 0 1 {name=l180 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 2500 0 0 {name=l181 sig_type=std_logic lab=kfb}
C {devices/lab_pin.sym} 1320 2530 0 1 {name=l182 sig_type=std_logic lab=okf}
C {devices/lab_pin.sym} 1320 2500 0 1 {name=l183 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 2500 0 0 {name=MNL14a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 2470 0 1 {name=l184 sig_type=std_logic lab=flon}
C {devices/lab_pin.sym} 1540 2500 0 0 {name=l185 sig_type=std_logic lab=okf}
C {devices/lab_pin.sym} 1580 2530 0 1 {name=l186 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1580 2500 0 1 {name=l187 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 2500 0 0 {name=MNL14b
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 2470 0 1 {name=l188 sig_type=std_logic lab=flon}
C {devices/lab_pin.sym} 1800 2500 0 0 {name=l189 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 1840 2530 0 1 {name=l190 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1840 2500 0 1 {name=l191 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 2500 0 0 {name=MPL14a
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 2470 0 1 {name=l192 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2060 2500 0 0 {name=l193 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 2100 2530 0 1 {name=l194 sig_type=std_logic lab=flon_s}
C {devices/lab_pin.sym} 2100 2500 0 1 {name=l195 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 2500 0 0 {name=MPL14b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 2470 0 1 {name=l196 sig_type=std_logic lab=flon_s}
C {devices/lab_pin.sym} 2320 2500 0 0 {name=l197 sig_type=std_logic lab=okf}
C {devices/lab_pin.sym} 2360 2530 0 1 {name=l198 sig_type=std_logic lab=flon}
C {devices/lab_pin.sym} 2360 2500 0 1 {name=l199 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 2500 0 0 {name=MNL15
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 2470 0 1 {name=l200 sig_type=std_logic lab=flb}
C {devices/lab_pin.sym} 2580 2500 0 0 {name=l201 sig_type=std_logic lab=flon}
C {devices/lab_pin.sym} 2620 2530 0 1 {name=l202 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2620 2500 0 1 {name=l203 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 2500 0 0 {name=MPL15
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 2470 0 1 {name=l204 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2840 2500 0 0 {name=l205 sig_type=std_logic lab=flon}
C {devices/lab_pin.sym} 2880 2530 0 1 {name=l206 sig_type=std_logic lab=flb}
C {devices/lab_pin.sym} 2880 2500 0 1 {name=l207 sig_type=std_logic lab=vdda}
T {kick} 0 3180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3300 0 0 {name=MKD
L=2
W=48
nf=12
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l208 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l209 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l210 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l211 sig_type=std_logic lab=vcore}
T {copy of mdrv, a diode on gb while kick is high} -40 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 3300 0 0 {name=MKS
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 3270 0 1 {name=l212 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 240 3300 0 0 {name=l213 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 280 3330 0 1 {name=l214 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 280 3300 0 1 {name=l215 sig_type=std_logic lab=vssa}
T {closes the diode} 220 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3300 0 0 {name=MKN
L=1
W=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 3270 0 1 {name=l216 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 500 3300 0 0 {name=l217 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 540 3330 0 1 {name=l218 sig_type=std_logic lab=kr}
C {devices/lab_pin.sym} 540 3300 0 1 {name=l219 sig_type=std_logic lab=vssa}
T {sink referenced to vg, the same kick at any vcore} 480 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 3300 0 0 {name=RK
L=8
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 3270 0 0 {name=l220 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 780 3330 0 0 {name=l221 sig_type=std_logic lab=kr}
C {devices/lab_pin.sym} 760 3300 0 0 {name=l222 sig_type=std_logic lab=vssa}
T {about 60 kohm, 8 uA in mdrv at 27 c} 740 3350 0 0 0.2 0.2 {}
T {vhalf floor} 0 3580 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3700 0 0 {name=MPF
L=20
W=2.52
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3670 0 1 {name=l223 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 3700 0 0 {name=l224 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 20 3730 0 1 {name=l225 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 20 3700 0 1 {name=l226 sig_type=std_logic lab=vdda}
T {charges vg, a soft start of a few us} -40 3750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 3700 0 0 {name=CVG model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 3670 0 0 {name=l227 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 260 3730 0 0 {name=l228 sig_type=std_logic lab=vssa}
T {0.5 pF} 220 3750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3700 0 0 {name=MVG
L=1
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 3670 0 1 {name=l229 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 500 3700 0 0 {name=l230 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 540 3730 0 1 {name=l231 sig_type=std_logic lab=qf}
C {devices/lab_pin.sym} 540 3700 0 1 {name=l232 sig_type=std_logic lab=vssa}
T {vg is a vgs above a veb} 480 3750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 780 3700 0 0 {name=QF
model=pnp_05v5_W3p40L3p40
spiceprefix=X
m=1}
C {devices/lab_pin.sym} 800 3670 0 1 {name=l233 sig_type=std_logic lab=qf}
C {devices/lab_pin.sym} 760 3700 0 0 {name=l234 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 800 3730 0 1 {name=l235 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 3700 0 0 {name=MFL
L=1
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 3670 0 1 {name=l236 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 3700 0 0 {name=l237 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1060 3730 0 1 {name=l238 sig_type=std_logic lab=vhalf}
C {devices/lab_pin.sym} 1060 3700 0 1 {name=l239 sig_type=std_logic lab=vssa}
T {holds vhalf near veb, so the pre-regulator starts before vref} 1000 3750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 3700 0 0 {name=MFS
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 3670 0 1 {name=l240 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1280 3700 0 0 {name=l241 sig_type=std_logic lab=flb}
C {devices/lab_pin.sym} 1320 3730 0 1 {name=l242 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1320 3700 0 1 {name=l243 sig_type=std_logic lab=vssa}
T {floor off once vref is up} 1260 3750 0 0 0.2 0.2 {}
T {pre-regulator bias during the kick} 0 3980 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4100 0 0 {name=MBS
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4070 0 1 {name=l244 sig_type=std_logic lab=ipre}
C {devices/lab_pin.sym} -20 4100 0 0 {name=l245 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 20 4130 0 1 {name=l246 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 4100 0 1 {name=l247 sig_type=std_logic lab=vssa}
T {adds 4 to 11 uA to the pre-regulator bias during the kick} -40 4150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 4100 0 0 {name=RB
L=55
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 4070 0 0 {name=l248 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 260 4130 0 0 {name=l249 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 240 4100 0 0 {name=l250 sig_type=std_logic lab=vssa}
T {400 kohm} 220 4150 0 0 0.2 0.2 {}
T {pre-regulator trickle} 0 4380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4500 0 0 {name=MPT
L=20
W=0.84
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4470 0 1 {name=l251 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 4500 0 0 {name=l252 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 20 4530 0 1 {name=l253 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 20 4500 0 1 {name=l254 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 4500 0 0 {name=MNT
L=4
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 4470 0 1 {name=l255 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 240 4500 0 0 {name=l256 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 280 4530 0 1 {name=l257 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 280 4500 0 1 {name=l258 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 4500 0 0 {name=MNT2
L=4
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 4470 0 1 {name=l259 sig_type=std_logic lab=ipre}
C {devices/lab_pin.sym} 500 4500 0 0 {name=l260 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 540 4530 0 1 {name=l261 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 540 4500 0 1 {name=l262 sig_type=std_logic lab=vssa}
T {small trickle so the pre-regulator can move before the core runs} 480 4550 0 0 0.2 0.2 {}
T {discharge} 0 4780 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4900 0 0 {name=MN16
L=1
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4870 0 1 {name=l263 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -20 4900 0 0 {name=l264 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 20 4930 0 1 {name=l265 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 4900 0 1 {name=l266 sig_type=std_logic lab=vssa}
T {discharges vref in power-down} -40 4950 0 0 0.2 0.2 {}
T {vok timer} 0 5180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 5300 0 0 {name=MPTM
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 5270 0 1 {name=l267 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 5300 0 0 {name=l268 sig_type=std_logic lab=ipre}
C {devices/lab_pin.sym} 20 5330 0 1 {name=l269 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 20 5300 0 1 {name=l270 sig_type=std_logic lab=vdda}
T {about a thousandth of ipre} -40 5350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 5300 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 5270 0 0 {name=l271 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 260 5330 0 0 {name=l272 sig_type=std_logic lab=vssa}
T {1.8 pF, vok some 25 to 50 us after the floor is released} 220 5350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 5300 0 0 {name=MTR1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 5270 0 1 {name=l273 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 500 5300 0 0 {name=l274 sig_type=std_logic lab=flon}
C {devices/lab_pin.sym} 540 5330 0 1 {name=l275 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 540 5300 0 1 {name=l276 sig_type=std_logic lab=vssa}
T {restarts with the floor} 480 5350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 5300 0 0 {name=MTR2
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 800 5270 0 1 {name=l277 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 760 5300 0 0 {name=l278 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 800 5330 0 1 {name=l279 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 800 5300 0 1 {name=l280 sig_type=std_logic lab=vssa}
T {and in power-down} 740 5350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 5300 0 0 {name=MTD
L=1
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 5270 0 1 {name=l281 sig_type=std_logic lab=tdb}
C {devices/lab_pin.sym} 1020 5300 0 0 {name=l282 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 1060 5330 0 1 {name=l283 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1060 5300 0 1 {name=l284 sig_type=std_logic lab=vssa}
T {trips at its own vgs} 1000 5350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 5300 0 0 {name=MTP
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 5270 0 1 {name=l285 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 5300 0 0 {name=l286 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1320 5330 0 1 {name=l287 sig_type=std_logic lab=tdb}
C {devices/lab_pin.sym} 1320 5300 0 1 {name=l288 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 5300 0 0 {name=MV1a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 5270 0 1 {name=l289 sig_type=std_logic lab=vokh}
C {devices/lab_pin.sym} 1540 5300 0 0 {name=l290 sig_type=std_logic lab=tdb}
C {devices/lab_pin.sym} 1580 5330 0 1 {name=l291 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1580 5300 0 1 {name=l292 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 5300 0 0 {name=MV1b
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 5270 0 1 {name=l293 sig_type=std_logic lab=vokh}
C {devices/lab_pin.sym} 1800 5300 0 0 {name=l294 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 1840 5330 0 1 {name=l295 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1840 5300 0 1 {name=l296 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 5300 0 0 {name=MV2a
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 5270 0 1 {name=l297 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2060 5300 0 0 {name=l298 sig_type=std_logic lab=tdb}
C {devices/lab_pin.sym} 2100 5330 0 1 {name=l299 sig_type=std_logic lab=vokh_s}
C {devices/lab_pin.sym} 2100 5300 0 1 {name=l300 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 5300 0 0 {name=MV2b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 5270 0 1 {name=l301 sig_type=std_logic lab=vokh_s}
C {devices/lab_pin.sym} 2320 5300 0 0 {name=l302 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 2360 5330 0 1 {name=l303 sig_type=std_logic lab=vokh_t}
C {devices/lab_pin.sym} 2360 5300 0 1 {name=l304 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 5300 0 0 {name=MN19
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 5270 0 1 {name=l305 sig_type=std_logic lab=vokn}
C {devices/lab_pin.sym} 2580 5300 0 0 {name=l306 sig_type=std_logic lab=vokh}
C {devices/lab_pin.sym} 2620 5330 0 1 {name=l307 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2620 5300 0 1 {name=l308 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 5300 0 0 {name=MP19
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 5270 0 1 {name=l309 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 2840 5300 0 0 {name=l310 sig_type=std_logic lab=vokh}
C {devices/lab_pin.sym} 2880 5330 0 1 {name=l311 sig_type=std_logic lab=vokn}
C {devices/lab_pin.sym} 2880 5300 0 1 {name=l312 sig_type=std_logic lab=dvdd}
T {on dvdd, so vok is low with dvdd missing} 2820 5350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 5700 0 0 {name=MN20
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 5670 0 1 {name=l313 sig_type=std_logic lab=vok}
C {devices/lab_pin.sym} -20 5700 0 0 {name=l314 sig_type=std_logic lab=vokn}
C {devices/lab_pin.sym} 20 5730 0 1 {name=l315 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 5700 0 1 {name=l316 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 5700 0 0 {name=MP20
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 5670 0 1 {name=l317 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 240 5700 0 0 {name=l318 sig_type=std_logic lab=vokn}
C {devices/lab_pin.sym} 280 5730 0 1 {name=l319 sig_type=std_logic lab=vok}
C {devices/lab_pin.sym} 280 5700 0 1 {name=l320 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 5500 0 0 {name=MTPD
L=0.5
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 5470 0 1 {name=l901 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 5500 0 0 {name=l902 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 1320 5530 0 1 {name=l903 sig_type=std_logic lab=tdb}
C {devices/lab_pin.sym} 1320 5500 0 1 {name=l904 sig_type=std_logic lab=vdda}
T {holds tdb high in power-down, so vok cannot pulse as the monitor lets go during a ramp} 1260 5550 0 0 0.2 0.2 {}
T {regulation detector} 0 5620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 5800 0 0 {name=MGD
L=2
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 5770 0 1 {name=l910 sig_type=std_logic lab=gdb}
C {devices/lab_pin.sym} -20 5800 0 0 {name=l911 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 20 5830 0 1 {name=l912 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 5800 0 1 {name=l913 sig_type=std_logic lab=vssa}
T {pass gate above a vgs: the pre-regulator is out of dropout} -40 5850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 5800 0 0 {name=MGP
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 5770 0 1 {name=l914 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 240 5800 0 0 {name=l915 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 280 5830 0 1 {name=l916 sig_type=std_logic lab=gdb}
C {devices/lab_pin.sym} 280 5800 0 1 {name=l917 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 5800 0 0 {name=MTR3
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 800 5770 0 1 {name=l922 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 760 5800 0 0 {name=l923 sig_type=std_logic lab=gdb}
C {devices/lab_pin.sym} 800 5830 0 1 {name=l924 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 800 5800 0 1 {name=l925 sig_type=std_logic lab=vssa}
T {the vok timer restarts while the pre-regulator is in dropout} 740 5850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 5800 0 0 {name=MV1c
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 5770 0 1 {name=l926 sig_type=std_logic lab=vokh}
C {devices/lab_pin.sym} 1020 5800 0 0 {name=l927 sig_type=std_logic lab=gdb}
C {devices/lab_pin.sym} 1060 5830 0 1 {name=l928 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1060 5800 0 1 {name=l929 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 5800 0 0 {name=MV2c
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 5770 0 1 {name=l930 sig_type=std_logic lab=vokh_t}
C {devices/lab_pin.sym} 1280 5800 0 0 {name=l931 sig_type=std_logic lab=gdb}
C {devices/lab_pin.sym} 1320 5830 0 1 {name=l932 sig_type=std_logic lab=vokh}
C {devices/lab_pin.sym} 1320 5800 0 1 {name=l933 sig_type=std_logic lab=vdda}
T {vok falls at once when the pre-regulator drops out, before vref moves} 1000 5850 0 0 0.2 0.2 {}
