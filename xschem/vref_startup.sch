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
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=ga}
C {devices/iopin.sym} -200 -250 0 0 {name=p6 lab=gb}
C {devices/ipin.sym} -200 -220 0 0 {name=p7 lab=pd}
C {devices/opin.sym} -200 -190 0 0 {name=p8 lab=pdi}
C {devices/opin.sym} -200 -160 0 0 {name=p9 lab=pdbi}
C {devices/opin.sym} -200 -130 0 0 {name=p10 lab=vok}
C {devices/iopin.sym} -200 -100 0 0 {name=p11 lab=vssa}
T {supply monitor replica} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1
L=20
W=0.84
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {replica of the ota vsg term} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 0 0 0 {name=R1
L=1360
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 260 30 0 0 {name=l6 sig_type=std_logic lab=rsb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=vssa}
T {10 Mohm, 0.3 uA at 5.5 V} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MN1
L=1
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l8 sig_type=std_logic lab=rsb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 540 30 0 1 {name=l10 sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 540 0 0 1 {name=l11 sig_type=std_logic lab=vssa}
T {opens the branch in power-down} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 780 0 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
spiceprefix=X
m=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l12 sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 760 0 0 0 {name=l13 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=vssa}
T {veb replica} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MP2
L=0.5
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l18 sig_type=std_logic lab=vdda}
T {turns every mirror off in power-down} 1000 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MP3
L=20
W=0.84
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l20 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l22 sig_type=std_logic lab=vdda}
T {1:1 copy into the detector resistor} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1560 0 0 0 {name=R2
L=2950
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l23 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l24 sig_type=std_logic lab=dmid}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l25 sig_type=std_logic lab=vssa}
T {sets the release threshold} 1520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1820 0 0 0 {name=R3
L=400
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l26 sig_type=std_logic lab=dmid}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l28 sig_type=std_logic lab=vssa}
T {shorted while locked, about 0.1 V of hysteresis} 1780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 0 0 0 {name=MN2
L=1
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l29 sig_type=std_logic lab=dmid}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l30 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {supply comparator} 0 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MN3
L=2
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=lowv}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {trips at its own vgs} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 400 0 0 {name=MP4
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 370 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 240 400 0 0 {name=l38 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 280 430 0 1 {name=l39 sig_type=std_logic lab=lowv_s}
C {devices/lab_pin.sym} 280 400 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {quarter copy of the replica current} 220 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 400 0 0 {name=MP4b
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 370 0 1 {name=l41 sig_type=std_logic lab=lowv_s}
C {devices/lab_pin.sym} 500 400 0 0 {name=l42 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 540 430 0 1 {name=l43 sig_type=std_logic lab=lowv}
C {devices/lab_pin.sym} 540 400 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {stacked with MP4} 480 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 400 0 0 {name=MP5
L=0.5
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 800 370 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 760 400 0 0 {name=l46 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 800 430 0 1 {name=l47 sig_type=std_logic lab=lowv}
C {devices/lab_pin.sym} 800 400 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {holds lock in power-down} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 400 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l50 sig_type=std_logic lab=lowv}
T {holds lock high through a fast ramp} 1000 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 400 0 0 {name=MNL4
L=2
W=0.42
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l51 sig_type=std_logic lab=lowb}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l52 sig_type=std_logic lab=lowv}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l53 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l54 sig_type=std_logic lab=vssa}
T {long, lowv moves slowly} 1260 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 400 0 0 {name=MPL4
L=2
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l56 sig_type=std_logic lab=lowv}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l57 sig_type=std_logic lab=lowb}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 400 0 0 {name=MNL5
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 370 0 1 {name=l59 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l60 sig_type=std_logic lab=lowb}
C {devices/lab_pin.sym} 1840 430 0 1 {name=l61 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1840 400 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 400 0 0 {name=MPL5
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l64 sig_type=std_logic lab=lowb}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l65 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l66 sig_type=std_logic lab=vdda}
T {power-down logic} 0 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MNL6
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l67 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l68 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 830 0 1 {name=l69 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 800 0 1 {name=l70 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 800 0 0 {name=MPL6
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 770 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 240 800 0 0 {name=l72 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 280 830 0 1 {name=l73 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 280 800 0 1 {name=l74 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 800 0 0 {name=MNL7a
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 770 0 1 {name=l75 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 500 800 0 0 {name=l76 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 540 830 0 1 {name=l77 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 540 800 0 1 {name=l78 sig_type=std_logic lab=vssa}
T {drives every power-down gate} 480 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 800 0 0 {name=MNL7b
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 800 770 0 1 {name=l79 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 760 800 0 0 {name=l80 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 800 830 0 1 {name=l81 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 800 800 0 1 {name=l82 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 800 0 0 {name=MPL7a
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l84 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l85 sig_type=std_logic lab=pdbi_s}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l86 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 800 0 0 {name=MPL7b
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l87 sig_type=std_logic lab=pdbi_s}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l88 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l89 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l90 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 800 0 0 {name=MNL8
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l91 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l92 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l93 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l94 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 800 0 0 {name=MPL8
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 770 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l96 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 1840 830 0 1 {name=l97 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 1840 800 0 1 {name=l98 sig_type=std_logic lab=vdda}
T {reference detectors} 0 1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MN9
L=1
W=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l99 sig_type=std_logic lab=kdb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l100 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l101 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l102 sig_type=std_logic lab=vssa}
T {wide, trips first and releases gb} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1200 0 0 {name=MP9
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l103 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l104 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l105 sig_type=std_logic lab=kdb_s}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l106 sig_type=std_logic lab=vdda}
T {quarter-current pull-up left after release} 220 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1200 0 0 {name=MP9b
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l107 sig_type=std_logic lab=kdb_s}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l108 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l109 sig_type=std_logic lab=kdb}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l110 sig_type=std_logic lab=vdda}
T {stacked with MP9} 480 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1200 0 0 {name=MP10
L=4
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l111 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l112 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l113 sig_type=std_logic lab=kdb_h}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l114 sig_type=std_logic lab=vdda}
T {2.5x pull-up until released} 740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1200 0 0 {name=MP11
L=0.5
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l115 sig_type=std_logic lab=kdb_h}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l116 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l117 sig_type=std_logic lab=kdb}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l118 sig_type=std_logic lab=vdda}
T {removes it once released} 1000 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1200 0 0 {name=MP12
L=0.5
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l119 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l120 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l121 sig_type=std_logic lab=kdb}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l122 sig_type=std_logic lab=vdda}
T {holds the detector set in power-down} 1260 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1200 0 0 {name=MN13
L=4
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l123 sig_type=std_logic lab=kda}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l124 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1580 1230 0 1 {name=l125 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l126 sig_type=std_logic lab=vssa}
T {20x weaker, releases ga about 0.15 V later} 1520 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 1200 0 0 {name=MP13
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 1170 0 1 {name=l127 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l128 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1840 1230 0 1 {name=l129 sig_type=std_logic lab=kda_s}
C {devices/lab_pin.sym} 1840 1200 0 1 {name=l130 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 1200 0 0 {name=MP13b
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=l131 sig_type=std_logic lab=kda_s}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l132 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=l133 sig_type=std_logic lab=kda}
C {devices/lab_pin.sym} 2100 1200 0 1 {name=l134 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 1200 0 0 {name=MP14
L=4
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1170 0 1 {name=l135 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l136 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2360 1230 0 1 {name=l137 sig_type=std_logic lab=kda_h}
C {devices/lab_pin.sym} 2360 1200 0 1 {name=l138 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 1200 0 0 {name=MP15
L=0.5
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 1170 0 1 {name=l139 sig_type=std_logic lab=kda_h}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l140 sig_type=std_logic lab=oka}
C {devices/lab_pin.sym} 2620 1230 0 1 {name=l141 sig_type=std_logic lab=kda}
C {devices/lab_pin.sym} 2620 1200 0 1 {name=l142 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 1200 0 0 {name=MP16
L=0.5
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 1170 0 1 {name=l143 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2840 1200 0 0 {name=l144 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 2880 1230 0 1 {name=l145 sig_type=std_logic lab=kda}
C {devices/lab_pin.sym} 2880 1200 0 1 {name=l146 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3120 1200 0 0 {name=MNL10
L=2
W=0.42
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 1170 0 1 {name=l147 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 3100 1200 0 0 {name=l148 sig_type=std_logic lab=kdb}
C {devices/lab_pin.sym} 3140 1230 0 1 {name=l149 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3140 1200 0 1 {name=l150 sig_type=std_logic lab=vssa}
T {long, input moves slowly} 3080 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3380 1200 0 0 {name=MPL10
L=2
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3400 1170 0 1 {name=l151 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3360 1200 0 0 {name=l152 sig_type=std_logic lab=kdb}
C {devices/lab_pin.sym} 3400 1230 0 1 {name=l153 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 3400 1200 0 1 {name=l154 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3640 1200 0 0 {name=MNL11
L=2
W=0.42
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 1170 0 1 {name=l155 sig_type=std_logic lab=oka}
C {devices/lab_pin.sym} 3620 1200 0 0 {name=l156 sig_type=std_logic lab=kda}
C {devices/lab_pin.sym} 3660 1230 0 1 {name=l157 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3660 1200 0 1 {name=l158 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 1200 0 0 {name=MPL11
L=2
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 1170 0 1 {name=l159 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3880 1200 0 0 {name=l160 sig_type=std_logic lab=kda}
C {devices/lab_pin.sym} 3920 1230 0 1 {name=l161 sig_type=std_logic lab=oka}
C {devices/lab_pin.sym} 3920 1200 0 1 {name=l162 sig_type=std_logic lab=vdda}
T {release timer} 0 1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=MPT1
L=0.5
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l163 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l164 sig_type=std_logic lab=kdab}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l165 sig_type=std_logic lab=tmr_r}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l166 sig_type=std_logic lab=vdda}
T {charges once vref is above the ga threshold} -40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 1600 0 0 {name=RT
L=1200
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 1570 0 0 {name=l167 sig_type=std_logic lab=tmr_r}
C {devices/lab_pin.sym} 260 1630 0 0 {name=l168 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l169 sig_type=std_logic lab=vssa}
T {rc near 6.5 us, release about 4.5 us after the trip} 220 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1600 0 0 {name=CT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l170 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l171 sig_type=std_logic lab=vssa}
T {0.8 pF} 480 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1600 0 0 {name=MNT1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l172 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l173 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l174 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 800 1600 0 1 {name=l175 sig_type=std_logic lab=vssa}
T {resets only below the gb threshold or in power-down} 740 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1600 0 0 {name=MNLT3
L=0.5
W=0.42
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l176 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l177 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l178 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l179 sig_type=std_logic lab=vssa}
T {a dip between the two thresholds must not grab ga again} 1000 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1600 0 0 {name=MPLT3
L=0.5
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l180 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l181 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l182 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l183 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1600 0 0 {name=MNLT1
L=8
W=0.42
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1570 0 1 {name=l184 sig_type=std_logic lab=tmrb}
C {devices/lab_pin.sym} 1540 1600 0 0 {name=l185 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 1580 1630 0 1 {name=l186 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1580 1600 0 1 {name=l187 sig_type=std_logic lab=vssa}
T {long, slow input and little crowbar current} 1520 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 1600 0 0 {name=MPLT1
L=8
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 1570 0 1 {name=l188 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1800 1600 0 0 {name=l189 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 1840 1630 0 1 {name=l190 sig_type=std_logic lab=tmrb}
C {devices/lab_pin.sym} 1840 1600 0 1 {name=l191 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 1600 0 0 {name=MNLT2
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1570 0 1 {name=l192 sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 2060 1600 0 0 {name=l193 sig_type=std_logic lab=tmrb}
C {devices/lab_pin.sym} 2100 1630 0 1 {name=l194 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2100 1600 0 1 {name=l195 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 1600 0 0 {name=MPLT2
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1570 0 1 {name=l196 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2320 1600 0 0 {name=l197 sig_type=std_logic lab=tmrb}
C {devices/lab_pin.sym} 2360 1630 0 1 {name=l198 sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 2360 1600 0 1 {name=l199 sig_type=std_logic lab=vdda}
T {kick} 0 1880 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2000 0 0 {name=MNL12a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l200 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l201 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l202 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l203 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 2000 0 0 {name=MNL12b
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1970 0 1 {name=l204 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 240 2000 0 0 {name=l205 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 280 2030 0 1 {name=l206 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 280 2000 0 1 {name=l207 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2000 0 0 {name=MPL12a
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1970 0 1 {name=l208 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l209 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 540 2030 0 1 {name=l210 sig_type=std_logic lab=kickb_s}
C {devices/lab_pin.sym} 540 2000 0 1 {name=l211 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 2000 0 0 {name=MPL12b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l212 sig_type=std_logic lab=kickb_s}
C {devices/lab_pin.sym} 760 2000 0 0 {name=l213 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l214 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 800 2000 0 1 {name=l215 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 2000 0 0 {name=MNL13a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1970 0 1 {name=l216 sig_type=std_logic lab=kicka}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l217 sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 1060 2030 0 1 {name=l218 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1060 2000 0 1 {name=l219 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 2000 0 0 {name=MNL13b
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1970 0 1 {name=l220 sig_type=std_logic lab=kicka}
C {devices/lab_pin.sym} 1280 2000 0 0 {name=l221 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 1320 2030 0 1 {name=l222 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1320 2000 0 1 {name=l223 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 2000 0 0 {name=MPL13a
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1970 0 1 {name=l224 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1540 2000 0 0 {name=l225 sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 1580 2030 0 1 {name=l226 sig_type=std_logic lab=kicka_s}
C {devices/lab_pin.sym} 1580 2000 0 1 {name=l227 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 2000 0 0 {name=MPL13b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 1970 0 1 {name=l228 sig_type=std_logic lab=kicka_s}
C {devices/lab_pin.sym} 1800 2000 0 0 {name=l229 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 1840 2030 0 1 {name=l230 sig_type=std_logic lab=kicka}
C {devices/lab_pin.sym} 1840 2000 0 1 {name=l231 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 2000 0 0 {name=MN14
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1970 0 1 {name=l232 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 2060 2000 0 0 {name=l233 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 2100 2030 0 1 {name=l234 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2100 2000 0 1 {name=l235 sig_type=std_logic lab=vssa}
T {switch} 2040 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2340 2000 0 0 {name=R4
L=150
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2340 1970 0 0 {name=l236 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 2340 2030 0 0 {name=l237 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 2320 2000 0 0 {name=l238 sig_type=std_logic lab=vssa}
T {limits the gb pull-down to 1.2 to 4.6 uA} 2300 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 2000 0 0 {name=MN15
L=20
W=0.42
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 1970 0 1 {name=l239 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 2580 2000 0 0 {name=l240 sig_type=std_logic lab=kicka}
C {devices/lab_pin.sym} 2620 2030 0 1 {name=l241 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2620 2000 0 1 {name=l242 sig_type=std_logic lab=vssa}
T {soft pull, 2.5 to 13 uA, ga falls a few V/us} 2560 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 2000 0 0 {name=MN21
L=4
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 1970 0 1 {name=l243 sig_type=std_logic lab=ga_h}
C {devices/lab_pin.sym} 2840 2000 0 0 {name=l244 sig_type=std_logic lab=kicka}
C {devices/lab_pin.sym} 2880 2030 0 1 {name=l245 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2880 2000 0 1 {name=l246 sig_type=std_logic lab=vssa}
T {firm hold, beats the ota2 pull-up of 8 uA} 2820 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3120 2000 0 0 {name=MN22
L=1
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 1970 0 1 {name=l247 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 3100 2000 0 0 {name=l248 sig_type=std_logic lab=galow}
C {devices/lab_pin.sym} 3140 2030 0 1 {name=l249 sig_type=std_logic lab=ga_h}
C {devices/lab_pin.sym} 3140 2000 0 1 {name=l250 sig_type=std_logic lab=vssa}
T {joins in only once ga is already low} 3080 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3380 2000 0 0 {name=MN23
L=2
W=0.42
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3400 1970 0 1 {name=l251 sig_type=std_logic lab=galow}
C {devices/lab_pin.sym} 3360 2000 0 0 {name=l252 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 3400 2030 0 1 {name=l253 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3400 2000 0 1 {name=l254 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3640 2000 0 0 {name=MP23
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 1970 0 1 {name=l255 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3620 2000 0 0 {name=l256 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 3660 2030 0 1 {name=l257 sig_type=std_logic lab=galow}
C {devices/lab_pin.sym} 3660 2000 0 1 {name=l258 sig_type=std_logic lab=vdda}
T {long, little current with ga at vdda - 1.1 V} 3600 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 2000 0 0 {name=MN16
L=1
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 1970 0 1 {name=l259 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3880 2000 0 0 {name=l260 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 3920 2030 0 1 {name=l261 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3920 2000 0 1 {name=l262 sig_type=std_logic lab=vssa}
T {discharges vref in power-down} 3860 2050 0 0 0.2 0.2 {}
T {vok} 0 2280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=MNL17
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l263 sig_type=std_logic lab=kdab}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l264 sig_type=std_logic lab=oka}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l265 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l266 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2400 0 0 {name=MPL17
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2370 0 1 {name=l267 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 240 2400 0 0 {name=l268 sig_type=std_logic lab=oka}
C {devices/lab_pin.sym} 280 2430 0 1 {name=l269 sig_type=std_logic lab=kdab}
C {devices/lab_pin.sym} 280 2400 0 1 {name=l270 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2400 0 0 {name=MNL18a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2370 0 1 {name=l271 sig_type=std_logic lab=vokh}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l272 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 540 2430 0 1 {name=l273 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 540 2400 0 1 {name=l274 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 2400 0 0 {name=MNL18b
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l275 sig_type=std_logic lab=vokh}
C {devices/lab_pin.sym} 760 2400 0 0 {name=l276 sig_type=std_logic lab=tmrb}
C {devices/lab_pin.sym} 800 2430 0 1 {name=l277 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 800 2400 0 1 {name=l278 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 2400 0 0 {name=MPL18a
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2370 0 1 {name=l279 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l280 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 1060 2430 0 1 {name=l281 sig_type=std_logic lab=vokh_s}
C {devices/lab_pin.sym} 1060 2400 0 1 {name=l282 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 2400 0 0 {name=MPL18b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 2370 0 1 {name=l283 sig_type=std_logic lab=vokh_s}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l284 sig_type=std_logic lab=tmrb}
C {devices/lab_pin.sym} 1320 2430 0 1 {name=l285 sig_type=std_logic lab=vokh}
C {devices/lab_pin.sym} 1320 2400 0 1 {name=l286 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 2400 0 0 {name=MN19
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 2370 0 1 {name=l287 sig_type=std_logic lab=vokn}
C {devices/lab_pin.sym} 1540 2400 0 0 {name=l288 sig_type=std_logic lab=vokh}
C {devices/lab_pin.sym} 1580 2430 0 1 {name=l289 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1580 2400 0 1 {name=l290 sig_type=std_logic lab=vssa}
T {thick oxide, takes a vdda-level gate} 1520 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 2400 0 0 {name=MP19
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 2370 0 1 {name=l291 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 1800 2400 0 0 {name=l292 sig_type=std_logic lab=vokh}
C {devices/lab_pin.sym} 1840 2430 0 1 {name=l293 sig_type=std_logic lab=vokn}
C {devices/lab_pin.sym} 1840 2400 0 1 {name=l294 sig_type=std_logic lab=dvdd}
T {off with its gate above dvdd} 1780 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 2400 0 0 {name=MN20
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 2370 0 1 {name=l295 sig_type=std_logic lab=vok}
C {devices/lab_pin.sym} 2060 2400 0 0 {name=l296 sig_type=std_logic lab=vokn}
C {devices/lab_pin.sym} 2100 2430 0 1 {name=l297 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2100 2400 0 1 {name=l298 sig_type=std_logic lab=vssa}
T {second stage keeps vok low without vdda} 2040 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 2400 0 0 {name=MP20
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 2370 0 1 {name=l299 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 2320 2400 0 0 {name=l300 sig_type=std_logic lab=vokn}
C {devices/lab_pin.sym} 2360 2430 0 1 {name=l301 sig_type=std_logic lab=vok}
C {devices/lab_pin.sym} 2360 2400 0 1 {name=l302 sig_type=std_logic lab=dvdd}
