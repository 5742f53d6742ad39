v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode for the ptat 12 uA from the core ota; at 3 uA a 1 us supply step up restarted the macro} 60 -70 0 0 0.2 0.2 {}
T {tail, half the diode, 6 uA at 27 C} 760 -70 0 0 0.2 0.2 {}
T {diode that mpass mirrors at 20:1, so the pass gate follows vdda at every frequency and on a supply step} 1460 -70 0 0 0.2 0.2 {}
T {pmos pair, body on tail for headroom at 2.7 V, 80 um2 for 2.3 mV offset sigma} 60 430 0 0 0.2 0.2 {}
T {mirror load, w/l 1 and 36 um2 for matching} 60 930 0 0 0.2 0.2 {}
T {carries the pass current over 21, 1.0 uA at 27 C} 1460 930 0 0 0.2 0.2 {}
T {83k, a zero near 600 kHz for the phase margin at the pass gate} 2160 430.0 0 0 0.2 0.2 {}
T {3.2 pF from x to n1 through rz, doubled by the mirror; it rises with n1 at a wake, so it needs little charge} 2510.0 430 0 0 0.2 0.2 {}
T {stays saturated with 0.2 V across it at 2.7 V, dropout 9 mV at ff, 125 C} 3210.0 -70 0 0 0.2 0.2 {}
T {r3, 19 units of 50k, 2.85 um wide so each unit is long and sees little field} 4260.0 -70.0 0 0 0.2 0.2 {}
T {r4, 6 units, 2 uA at 2.5 V, ratio exact in units} 4260.0 430 0 0 0.2 0.2 {}
T {1.8 pF at the pass drain, slows the 5.5 V turn-on edge that the divider cannot follow} 3210.0 -570 0 0 0.2 0.2 {}
T {the pass gate gp is its own port, so the loop bench can break the loop where both paths open} 3210.0 -620 0 0 0.2 0.2 {}
T {power-down switches} 60 -570 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=vpre}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=vsense}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=vhalf}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=ga}
C {devices/iopin.sym} -200 -265 0 0 {name=p10 lab=gp}
C {devices/iopin.sym} -200 -250 0 0 {name=p6 lab=ipre}
C {devices/iopin.sym} -200 -220 0 0 {name=p7 lab=pdi}
C {devices/iopin.sym} -200 -190 0 0 {name=p8 lab=pdbi}
C {devices/iopin.sym} -200 -160 0 0 {name=p9 lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPB
L=2
W=40
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ipre}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=ipre}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=MPT
L=2
W=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 680 0 0 0 {name=l5 sig_type=std_logic lab=ipre}
C {devices/lab_pin.sym} 720 30 0 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l7 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MPG
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l9 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l10 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l11 sig_type=std_logic lab=gs}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=MP1
L=2
W=40
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -20 500 0 0 {name=l13 sig_type=std_logic lab=vhalf}
C {devices/lab_pin.sym} 20 530 0 0 {name=l14 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 470 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 500 0 0 {name=l16 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 500 0 0 {name=MP2
L=2
W=40
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 680 500 0 0 {name=l17 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 720 530 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 720 470 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 500 0 0 {name=l20 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MN3
L=6
W=6
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l21 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l22 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l23 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 1000 0 0 {name=MN4
L=6
W=6
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l25 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 720 970 0 0 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l27 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l28 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1000 0 0 {name=MN6
L=4
W=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l29 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l30 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l32 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2100 500.0 0 0 {name=RZ1
L=56
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 470.0 0 0 {name=l33 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2100 530.0 0 0 {name=l34 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 2080 500.0 0 0 {name=l35 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450.0 500 0 0 {name=CC1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2450.0 470 0 0 {name=l36 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 2450.0 530 0 0 {name=l37 sig_type=std_logic lab=n1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3150.0 0 0 0 {name=MPASS
L=0.5
W=40
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3130.0 0 0 0 {name=l40 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 3170.0 30 0 0 {name=l41 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 3170.0 -30 0 0 {name=l42 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3170.0 0 0 0 {name=l43 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 4200.0 0.0 0 0 {name=R3_1
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4200.0 -30.0 0 0 {name=l44 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} 4200.0 30.0 0 0 {name=l45 sig_type=std_logic lab=r3_1}
C {devices/lab_pin.sym} 4180.0 0.0 0 0 {name=l46 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 4410.0 0.0 0 0 {name=R3_2
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4410.0 -30.0 0 0 {name=l47 sig_type=std_logic lab=r3_1}
C {devices/lab_pin.sym} 4410.0 30.0 0 0 {name=l48 sig_type=std_logic lab=r3_2}
C {devices/lab_pin.sym} 4390.0 0.0 0 0 {name=l49 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 4620.0 0.0 0 0 {name=R3_3
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4620.0 -30.0 0 0 {name=l50 sig_type=std_logic lab=r3_2}
C {devices/lab_pin.sym} 4620.0 30.0 0 0 {name=l51 sig_type=std_logic lab=r3_3}
C {devices/lab_pin.sym} 4600.0 0.0 0 0 {name=l52 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 4830.0 0.0 0 0 {name=R3_4
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4830.0 -30.0 0 0 {name=l53 sig_type=std_logic lab=r3_3}
C {devices/lab_pin.sym} 4830.0 30.0 0 0 {name=l54 sig_type=std_logic lab=r3_4}
C {devices/lab_pin.sym} 4810.0 0.0 0 0 {name=l55 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 5040.0 0.0 0 0 {name=R3_5
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5040.0 -30.0 0 0 {name=l56 sig_type=std_logic lab=r3_4}
C {devices/lab_pin.sym} 5040.0 30.0 0 0 {name=l57 sig_type=std_logic lab=r3_5}
C {devices/lab_pin.sym} 5020.0 0.0 0 0 {name=l58 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 5250.0 0.0 0 0 {name=R3_6
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5250.0 -30.0 0 0 {name=l59 sig_type=std_logic lab=r3_5}
C {devices/lab_pin.sym} 5250.0 30.0 0 0 {name=l60 sig_type=std_logic lab=r3_6}
C {devices/lab_pin.sym} 5230.0 0.0 0 0 {name=l61 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 5460.0 0.0 0 0 {name=R3_7
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5460.0 -30.0 0 0 {name=l62 sig_type=std_logic lab=r3_6}
C {devices/lab_pin.sym} 5460.0 30.0 0 0 {name=l63 sig_type=std_logic lab=r3_7}
C {devices/lab_pin.sym} 5440.0 0.0 0 0 {name=l64 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 5670.0 0.0 0 0 {name=R3_8
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5670.0 -30.0 0 0 {name=l65 sig_type=std_logic lab=r3_7}
C {devices/lab_pin.sym} 5670.0 30.0 0 0 {name=l66 sig_type=std_logic lab=r3_8}
C {devices/lab_pin.sym} 5650.0 0.0 0 0 {name=l67 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 5880.0 0.0 0 0 {name=R3_9
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5880.0 -30.0 0 0 {name=l68 sig_type=std_logic lab=r3_8}
C {devices/lab_pin.sym} 5880.0 30.0 0 0 {name=l69 sig_type=std_logic lab=r3_9}
C {devices/lab_pin.sym} 5860.0 0.0 0 0 {name=l70 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 6089.999999999999 0.0 0 0 {name=R3_10
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6089.999999999999 -30.0 0 0 {name=l71 sig_type=std_logic lab=r3_9}
C {devices/lab_pin.sym} 6089.999999999999 30.0 0 0 {name=l72 sig_type=std_logic lab=r3_10}
C {devices/lab_pin.sym} 6069.999999999999 0.0 0 0 {name=l73 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 4200.0 150.0 0 0 {name=R3_11
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4200.0 120.0 0 0 {name=l74 sig_type=std_logic lab=r3_10}
C {devices/lab_pin.sym} 4200.0 180.0 0 0 {name=l75 sig_type=std_logic lab=r3_11}
C {devices/lab_pin.sym} 4180.0 150.0 0 0 {name=l76 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 4410.0 150.0 0 0 {name=R3_12
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4410.0 120.0 0 0 {name=l77 sig_type=std_logic lab=r3_11}
C {devices/lab_pin.sym} 4410.0 180.0 0 0 {name=l78 sig_type=std_logic lab=r3_12}
C {devices/lab_pin.sym} 4390.0 150.0 0 0 {name=l79 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 4620.0 150.0 0 0 {name=R3_13
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4620.0 120.0 0 0 {name=l80 sig_type=std_logic lab=r3_12}
C {devices/lab_pin.sym} 4620.0 180.0 0 0 {name=l81 sig_type=std_logic lab=r3_13}
C {devices/lab_pin.sym} 4600.0 150.0 0 0 {name=l82 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 4830.0 150.0 0 0 {name=R3_14
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4830.0 120.0 0 0 {name=l83 sig_type=std_logic lab=r3_13}
C {devices/lab_pin.sym} 4830.0 180.0 0 0 {name=l84 sig_type=std_logic lab=r3_14}
C {devices/lab_pin.sym} 4810.0 150.0 0 0 {name=l85 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 5040.0 150.0 0 0 {name=R3_15
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5040.0 120.0 0 0 {name=l86 sig_type=std_logic lab=r3_14}
C {devices/lab_pin.sym} 5040.0 180.0 0 0 {name=l87 sig_type=std_logic lab=r3_15}
C {devices/lab_pin.sym} 5020.0 150.0 0 0 {name=l88 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 5250.0 150.0 0 0 {name=R3_16
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5250.0 120.0 0 0 {name=l89 sig_type=std_logic lab=r3_15}
C {devices/lab_pin.sym} 5250.0 180.0 0 0 {name=l90 sig_type=std_logic lab=r3_16}
C {devices/lab_pin.sym} 5230.0 150.0 0 0 {name=l91 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 5460.0 150.0 0 0 {name=R3_17
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5460.0 120.0 0 0 {name=l92 sig_type=std_logic lab=r3_16}
C {devices/lab_pin.sym} 5460.0 180.0 0 0 {name=l93 sig_type=std_logic lab=r3_17}
C {devices/lab_pin.sym} 5440.0 150.0 0 0 {name=l94 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 5670.0 150.0 0 0 {name=R3_18
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5670.0 120.0 0 0 {name=l95 sig_type=std_logic lab=r3_17}
C {devices/lab_pin.sym} 5670.0 180.0 0 0 {name=l96 sig_type=std_logic lab=r3_18}
C {devices/lab_pin.sym} 5650.0 150.0 0 0 {name=l97 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 5880.0 150.0 0 0 {name=R3_19
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5880.0 120.0 0 0 {name=l98 sig_type=std_logic lab=r3_18}
C {devices/lab_pin.sym} 5880.0 180.0 0 0 {name=l99 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 5860.0 150.0 0 0 {name=l100 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 4200.0 500 0 0 {name=R4_1
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4200.0 470 0 0 {name=l101 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 4200.0 530 0 0 {name=l102 sig_type=std_logic lab=r4_1}
C {devices/lab_pin.sym} 4180.0 500 0 0 {name=l103 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 4410.0 500 0 0 {name=R4_2
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4410.0 470 0 0 {name=l104 sig_type=std_logic lab=r4_1}
C {devices/lab_pin.sym} 4410.0 530 0 0 {name=l105 sig_type=std_logic lab=r4_2}
C {devices/lab_pin.sym} 4390.0 500 0 0 {name=l106 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 4620.0 500 0 0 {name=R4_3
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4620.0 470 0 0 {name=l107 sig_type=std_logic lab=r4_2}
C {devices/lab_pin.sym} 4620.0 530 0 0 {name=l108 sig_type=std_logic lab=r4_3}
C {devices/lab_pin.sym} 4600.0 500 0 0 {name=l109 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 4830.0 500 0 0 {name=R4_4
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4830.0 470 0 0 {name=l110 sig_type=std_logic lab=r4_3}
C {devices/lab_pin.sym} 4830.0 530 0 0 {name=l111 sig_type=std_logic lab=r4_4}
C {devices/lab_pin.sym} 4810.0 500 0 0 {name=l112 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 5040.0 500 0 0 {name=R4_5
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5040.0 470 0 0 {name=l113 sig_type=std_logic lab=r4_4}
C {devices/lab_pin.sym} 5040.0 530 0 0 {name=l114 sig_type=std_logic lab=r4_5}
C {devices/lab_pin.sym} 5020.0 500 0 0 {name=l115 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 5250.0 500 0 0 {name=R4_6
L=69.8
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5250.0 470 0 0 {name=l116 sig_type=std_logic lab=r4_5}
C {devices/lab_pin.sym} 5250.0 530 0 0 {name=l117 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 5230.0 500 0 0 {name=l118 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150.0 -500 0 0 {name=CV model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3150.0 -530 0 0 {name=l119 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 3150.0 -470 0 0 {name=l120 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -500 0 0 {name=MPD1
L=0.5
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l137 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l138 sig_type=std_logic lab=ipre}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l139 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l140 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -500 0 0 {name=MPD2
L=0.5
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l141 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l142 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l143 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l144 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=MND1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l145 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l146 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l147 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l148 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 1500 0 0 {name=MND2
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l149 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l150 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l151 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 720 1500 0 0 {name=l152 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -250 0 0 {name=MPL
L=2
W=40
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l160 sig_type=std_logic lab=ipre}
C {devices/lab_pin.sym} 1420 -220 0 0 {name=l161 sig_type=std_logic lab=gs}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l162 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l163 sig_type=std_logic lab=vdda}
T {limits the diode to the bias current, 10 uA at 27 C, so a dropout pulls ga to vssa and the start-up sees it} 1460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -500 0 0 {name=MPD4
L=0.5
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l164 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 1420 -470 0 0 {name=l165 sig_type=std_logic lab=gs}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l166 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l167 sig_type=std_logic lab=vdda}
