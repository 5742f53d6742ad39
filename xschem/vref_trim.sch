v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=trh}
C {devices/iopin.sym} -300 -570 0 0 {name=p2 lab=nb}
C {devices/iopin.sym} -300 -540 0 0 {name=p3 lab=s0}
C {devices/iopin.sym} -300 -510 0 0 {name=p4 lab=s1}
C {devices/iopin.sym} -300 -480 0 0 {name=p5 lab=s2}
C {devices/iopin.sym} -300 -450 0 0 {name=p6 lab=s3}
C {devices/iopin.sym} -300 -420 0 0 {name=p7 lab=s4}
C {devices/iopin.sym} -300 -390 0 0 {name=p8 lab=s5}
C {devices/iopin.sym} -300 -360 0 0 {name=p9 lab=von}
C {devices/iopin.sym} -300 -330 0 0 {name=p10 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 -500 0 0 {name=R0_1
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l1 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l2 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 60 -500 0 0 {name=R0_2
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 -530 0 0 {name=l4 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 60 -470 0 0 {name=l5 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 40 -500 0 0 {name=l6 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 120 -500 0 0 {name=R0_3
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -530 0 0 {name=l7 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 -470 0 0 {name=l8 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 100 -500 0 0 {name=l9 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 180 -500 0 0 {name=R0_4
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 -530 0 0 {name=l10 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 180 -470 0 0 {name=l11 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 160 -500 0 0 {name=l12 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -500 0 0 {name=MS0
L=0.5
W=250
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l13 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l14 sig_type=std_logic lab=vonf}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l15 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l16 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -500 0 0 {name=MB0
L=0.5
W=250
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l17 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l18 sig_type=std_logic lab=s0f}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l19 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 -500 0 0 {name=l20 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 -500 0 0 {name=RG0
L=125
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l21 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l22 sig_type=std_logic lab=s0f}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l23 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -500 0 0 {name=CG0 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -530 0 0 {name=l24 sig_type=std_logic lab=s0f}
C {devices/lab_pin.sym} 1100 -470 0 0 {name=l25 sig_type=std_logic lab=vssa}
T {bit 0, 4 units in parallel} 0 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 -300 0 0 {name=R1_1
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l26 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l27 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l28 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 60 -300 0 0 {name=R1_2
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 -330 0 0 {name=l29 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 60 -270 0 0 {name=l30 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 40 -300 0 0 {name=l31 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -300 0 0 {name=MS1
L=0.5
W=250
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l32 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l33 sig_type=std_logic lab=vonf}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l34 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l35 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -300 0 0 {name=MB1
L=0.5
W=250
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l36 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l37 sig_type=std_logic lab=s1f}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l38 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l39 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 -300 0 0 {name=RG1
L=125
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l40 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l41 sig_type=std_logic lab=s1f}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l42 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -300 0 0 {name=CG1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l43 sig_type=std_logic lab=s1f}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l44 sig_type=std_logic lab=vssa}
T {bit 1, 2 units in parallel} 0 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 -100 0 0 {name=R2_1
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l45 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l46 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l47 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -100 0 0 {name=MS2
L=0.5
W=250
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l48 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l49 sig_type=std_logic lab=vonf}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l50 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l51 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -100 0 0 {name=MB2
L=0.5
W=250
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l52 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l53 sig_type=std_logic lab=s2f}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l54 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l55 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 -100 0 0 {name=RG2
L=125
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l56 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l57 sig_type=std_logic lab=s2f}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l58 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -100 0 0 {name=CG2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l59 sig_type=std_logic lab=s2f}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l60 sig_type=std_logic lab=vssa}
T {bit 2, 1 in series} 0 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 100 0 0 {name=R3_1
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l61 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 0 130 0 0 {name=l62 sig_type=std_logic lab=m3_1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l63 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 60 100 0 0 {name=R3_2
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 70 0 0 {name=l64 sig_type=std_logic lab=m3_1}
C {devices/lab_pin.sym} 60 130 0 0 {name=l65 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 40 100 0 0 {name=l66 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MS3
L=0.5
W=250
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l67 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 580 100 0 0 {name=l68 sig_type=std_logic lab=vonf}
C {devices/lab_pin.sym} 620 130 0 0 {name=l69 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 620 100 0 0 {name=l70 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=MB3
L=0.5
W=250
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l71 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 780 100 0 0 {name=l72 sig_type=std_logic lab=s3f}
C {devices/lab_pin.sym} 820 130 0 0 {name=l73 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 820 100 0 0 {name=l74 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 100 0 0 {name=RG3
L=125
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l75 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l76 sig_type=std_logic lab=s3f}
C {devices/lab_pin.sym} 980 100 0 0 {name=l77 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 100 0 0 {name=CG3 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l78 sig_type=std_logic lab=s3f}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l79 sig_type=std_logic lab=vssa}
T {bit 3, 2 in series} 0 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 300 0 0 {name=R4_1
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l80 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 0 330 0 0 {name=l81 sig_type=std_logic lab=m4_1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l82 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 60 300 0 0 {name=R4_2
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 270 0 0 {name=l83 sig_type=std_logic lab=m4_1}
C {devices/lab_pin.sym} 60 330 0 0 {name=l84 sig_type=std_logic lab=m4_2}
C {devices/lab_pin.sym} 40 300 0 0 {name=l85 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 120 300 0 0 {name=R4_3
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 270 0 0 {name=l86 sig_type=std_logic lab=m4_2}
C {devices/lab_pin.sym} 120 330 0 0 {name=l87 sig_type=std_logic lab=m4_3}
C {devices/lab_pin.sym} 100 300 0 0 {name=l88 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 180 300 0 0 {name=R4_4
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 270 0 0 {name=l89 sig_type=std_logic lab=m4_3}
C {devices/lab_pin.sym} 180 330 0 0 {name=l90 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 160 300 0 0 {name=l91 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MS4
L=0.5
W=250
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l92 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 580 300 0 0 {name=l93 sig_type=std_logic lab=vonf}
C {devices/lab_pin.sym} 620 330 0 0 {name=l94 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 620 300 0 0 {name=l95 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MB4
L=0.5
W=250
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l96 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 780 300 0 0 {name=l97 sig_type=std_logic lab=s4f}
C {devices/lab_pin.sym} 820 330 0 0 {name=l98 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 820 300 0 0 {name=l99 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 300 0 0 {name=RG4
L=125
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l100 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l101 sig_type=std_logic lab=s4f}
C {devices/lab_pin.sym} 980 300 0 0 {name=l102 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=CG4 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l103 sig_type=std_logic lab=s4f}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l104 sig_type=std_logic lab=vssa}
T {bit 4, 4 in series} 0 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 500 0 0 {name=R5_1
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l105 sig_type=std_logic lab=trh}
C {devices/lab_pin.sym} 0 530 0 0 {name=l106 sig_type=std_logic lab=m5_1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l107 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 60 500 0 0 {name=R5_2
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 470 0 0 {name=l108 sig_type=std_logic lab=m5_1}
C {devices/lab_pin.sym} 60 530 0 0 {name=l109 sig_type=std_logic lab=m5_2}
C {devices/lab_pin.sym} 40 500 0 0 {name=l110 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 120 500 0 0 {name=R5_3
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 470 0 0 {name=l111 sig_type=std_logic lab=m5_2}
C {devices/lab_pin.sym} 120 530 0 0 {name=l112 sig_type=std_logic lab=m5_3}
C {devices/lab_pin.sym} 100 500 0 0 {name=l113 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 180 500 0 0 {name=R5_4
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 470 0 0 {name=l114 sig_type=std_logic lab=m5_3}
C {devices/lab_pin.sym} 180 530 0 0 {name=l115 sig_type=std_logic lab=m5_4}
C {devices/lab_pin.sym} 160 500 0 0 {name=l116 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 240 500 0 0 {name=R5_5
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 470 0 0 {name=l117 sig_type=std_logic lab=m5_4}
C {devices/lab_pin.sym} 240 530 0 0 {name=l118 sig_type=std_logic lab=m5_5}
C {devices/lab_pin.sym} 220 500 0 0 {name=l119 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 300 500 0 0 {name=R5_6
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l120 sig_type=std_logic lab=m5_5}
C {devices/lab_pin.sym} 300 530 0 0 {name=l121 sig_type=std_logic lab=m5_6}
C {devices/lab_pin.sym} 280 500 0 0 {name=l122 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 360 500 0 0 {name=R5_7
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 470 0 0 {name=l123 sig_type=std_logic lab=m5_6}
C {devices/lab_pin.sym} 360 530 0 0 {name=l124 sig_type=std_logic lab=m5_7}
C {devices/lab_pin.sym} 340 500 0 0 {name=l125 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 420 500 0 0 {name=R5_8
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 470 0 0 {name=l126 sig_type=std_logic lab=m5_7}
C {devices/lab_pin.sym} 420 530 0 0 {name=l127 sig_type=std_logic lab=m5}
C {devices/lab_pin.sym} 400 500 0 0 {name=l128 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 500 0 0 {name=MS5
L=0.5
W=250
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l129 sig_type=std_logic lab=m5}
C {devices/lab_pin.sym} 580 500 0 0 {name=l130 sig_type=std_logic lab=vonf}
C {devices/lab_pin.sym} 620 530 0 0 {name=l131 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 620 500 0 0 {name=l132 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 500 0 0 {name=MB5
L=0.5
W=250
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l133 sig_type=std_logic lab=trh}
C {devices/lab_pin.sym} 780 500 0 0 {name=l134 sig_type=std_logic lab=s5f}
C {devices/lab_pin.sym} 820 530 0 0 {name=l135 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 820 500 0 0 {name=l136 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 500 0 0 {name=RG5
L=125
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l137 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l138 sig_type=std_logic lab=s5f}
C {devices/lab_pin.sym} 980 500 0 0 {name=l139 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 500 0 0 {name=CG5 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l140 sig_type=std_logic lab=s5f}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l141 sig_type=std_logic lab=vssa}
T {bit 5, 8 in series} 0 430 0 0 0.25 0.25 {}
T {unit 1.05k, lsb 262 ohm moves vref about 2.4 mV} 0 -660 0 0 0.25 0.25 {}
T {series switch always on, so every code carries six switch resistances} 600 -660 0 0 0.25 0.25 {}
T {w/l 500, 33 ohm at ss cold with 1.0 V on its source, under the 35 ohm allowed} 600 -630 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 -700 0 0 {name=RGON
L=125
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -730 0 0 {name=l142 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} 1000 -670 0 0 {name=l143 sig_type=std_logic lab=vonf}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l144 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -700 0 0 {name=CGON model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -730 0 0 {name=l145 sig_type=std_logic lab=vonf}
C {devices/lab_pin.sym} 1100 -670 0 0 {name=l146 sig_type=std_logic lab=vssa}
T {0.7 Meg and 1.5 pF on every gate net, since 0.35 pF of channel per switch would carry vpre ripple} 1000 -800 0 0 0.25 0.25 {}
T {into nb and cost 25 dB of rejection at 1 MHz; the gates settle in about 3 us at wake} 1000 -775 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} -300 -500 0 0 {name=RD1
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 -530 0 0 {name=l147 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -300 -470 0 0 {name=l148 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -320 -500 0 0 {name=l149 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} -300 -300 0 0 {name=RD2
L=2.88
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l150 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l151 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l152 sig_type=std_logic lab=vssa}
T {dummy units at both ends of the drawn row, shorted to vssa} -400 -570 0 0 0.25 0.25 {}
