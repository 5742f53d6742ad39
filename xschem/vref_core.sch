v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=vtop}
C {devices/iopin.sym} -300 -570 0 0 {name=p2 lab=na}
C {devices/iopin.sym} -300 -540 0 0 {name=p3 lab=nb}
C {devices/iopin.sym} -300 -510 0 0 {name=p4 lab=trh}
C {devices/iopin.sym} -300 -480 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -300 -450 0 0 {name=p6 lab=vhalf}
C {devices/iopin.sym} -300 -420 0 0 {name=p7 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 0 -600 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l1 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l3 sig_type=std_logic lab=na}
C {sky130_fd_pr/pnp_05v5.sym} 100 -600 0 0 {name=Q2a
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 120 -570 0 0 {name=l4 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l5 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 120 -630 0 0 {name=l6 sig_type=std_logic lab=ne2}
C {sky130_fd_pr/pnp_05v5.sym} 200 -600 0 0 {name=Q2b
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l7 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l8 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l9 sig_type=std_logic lab=ne2}
C {sky130_fd_pr/pnp_05v5.sym} 300 -600 0 0 {name=Q2c
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l10 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l11 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l12 sig_type=std_logic lab=ne2}
C {sky130_fd_pr/pnp_05v5.sym} 400 -600 0 0 {name=Q2d
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l13 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l14 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l15 sig_type=std_logic lab=ne2}
C {sky130_fd_pr/pnp_05v5.sym} 500 -600 0 0 {name=Q2e
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l16 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l17 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l18 sig_type=std_logic lab=ne2}
C {sky130_fd_pr/pnp_05v5.sym} 600 -600 0 0 {name=Q2f
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l19 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l20 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l21 sig_type=std_logic lab=ne2}
C {sky130_fd_pr/pnp_05v5.sym} 700 -600 0 0 {name=Q2g
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l22 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l23 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l24 sig_type=std_logic lab=ne2}
C {sky130_fd_pr/pnp_05v5.sym} 800 -600 0 0 {name=Q2h
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l25 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l26 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l27 sig_type=std_logic lab=ne2}
C {sky130_fd_pr/pnp_05v5.sym} 0 -480 0 0 {name=QD1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l28 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l29 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 100 -480 0 0 {name=QD2
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 120 -450 0 0 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 80 -480 0 0 {name=l32 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 120 -510 0 0 {name=l33 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 200 -480 0 0 {name=QD3
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l34 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 180 -480 0 0 {name=l35 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -510 0 0 {name=l36 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 300 -480 0 0 {name=QD4
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l37 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l38 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l39 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 400 -480 0 0 {name=QD5
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l40 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l41 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l42 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 500 -480 0 0 {name=QD6
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l43 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l44 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 -510 0 0 {name=l45 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 600 -480 0 0 {name=QD7
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l46 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 580 -480 0 0 {name=l47 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 -510 0 0 {name=l48 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 700 -480 0 0 {name=QD8
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l49 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 680 -480 0 0 {name=l50 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 720 -510 0 0 {name=l51 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 0 -360 0 0 {name=QD9
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l52 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l53 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l54 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 100 -360 0 0 {name=QD10
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l55 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l56 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 120 -390 0 0 {name=l57 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 200 -360 0 0 {name=QD11
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l58 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l59 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l60 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 300 -360 0 0 {name=QD12
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l61 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l62 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 -390 0 0 {name=l63 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 400 -360 0 0 {name=QD13
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l64 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l65 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 -390 0 0 {name=l66 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 500 -360 0 0 {name=QD14
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l67 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l68 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 -390 0 0 {name=l69 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 600 -360 0 0 {name=QD15
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l70 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l71 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 -390 0 0 {name=l72 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 700 -360 0 0 {name=QD16
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l73 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 680 -360 0 0 {name=l74 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 720 -390 0 0 {name=l75 sig_type=std_logic lab=vssa}
T {q2 is eight units for the 1:8 ratio, the ring of 16 dummies completes a 5x5 array} 0 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 -200 0 0 {name=R1_1
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l76 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l77 sig_type=std_logic lab=ne2}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l78 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 60 -200 0 0 {name=R1_2
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 -230 0 0 {name=l79 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 60 -170 0 0 {name=l80 sig_type=std_logic lab=ne2}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l81 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 120 -200 0 0 {name=R1_3
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l82 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l83 sig_type=std_logic lab=ne2}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l84 sig_type=std_logic lab=vssa}
T {r1 one element (three units in parallel), 9.1k for 6 uA at 27 C} 0 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -200 0 0 {name=RD1
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l294 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l295 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l296 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 260 -200 0 0 {name=RD2
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 -230 0 0 {name=l297 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 260 -170 0 0 {name=l298 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l299 sig_type=std_logic lab=vssa}
T {rd1, rd2 end dummies of the r1/r2 array in the layout, shorted to vssa} 200 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 -50 0 0 {name=R2A_1
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l85 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l86 sig_type=std_logic lab=r2a_1}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l87 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 60 -50 0 0 {name=R2A_2
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 -80 0 0 {name=l88 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 60 -20 0 0 {name=l89 sig_type=std_logic lab=r2a_1}
C {devices/lab_pin.sym} 40 -50 0 0 {name=l90 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 120 -50 0 0 {name=R2A_3
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l91 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l92 sig_type=std_logic lab=r2a_1}
C {devices/lab_pin.sym} 100 -50 0 0 {name=l93 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 180 -50 0 0 {name=R2A_4
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l94 sig_type=std_logic lab=r2a_1}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l95 sig_type=std_logic lab=r2a_2}
C {devices/lab_pin.sym} 160 -50 0 0 {name=l96 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 240 -50 0 0 {name=R2A_5
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -80 0 0 {name=l97 sig_type=std_logic lab=r2a_1}
C {devices/lab_pin.sym} 240 -20 0 0 {name=l98 sig_type=std_logic lab=r2a_2}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l99 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 -50 0 0 {name=R2A_6
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l100 sig_type=std_logic lab=r2a_1}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l101 sig_type=std_logic lab=r2a_2}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l102 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 360 -50 0 0 {name=R2A_7
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -80 0 0 {name=l103 sig_type=std_logic lab=r2a_2}
C {devices/lab_pin.sym} 360 -20 0 0 {name=l104 sig_type=std_logic lab=r2a_3}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l105 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 420 -50 0 0 {name=R2A_8
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l106 sig_type=std_logic lab=r2a_2}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l107 sig_type=std_logic lab=r2a_3}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l108 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 480 -50 0 0 {name=R2A_9
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l109 sig_type=std_logic lab=r2a_2}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l110 sig_type=std_logic lab=r2a_3}
C {devices/lab_pin.sym} 460 -50 0 0 {name=l111 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 540 -50 0 0 {name=R2A_10
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -80 0 0 {name=l112 sig_type=std_logic lab=r2a_3}
C {devices/lab_pin.sym} 540 -20 0 0 {name=l113 sig_type=std_logic lab=r2a_4}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l114 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 -50 0 0 {name=R2A_11
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l115 sig_type=std_logic lab=r2a_3}
C {devices/lab_pin.sym} 600 -20 0 0 {name=l116 sig_type=std_logic lab=r2a_4}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l117 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 660 -50 0 0 {name=R2A_12
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 -80 0 0 {name=l118 sig_type=std_logic lab=r2a_3}
C {devices/lab_pin.sym} 660 -20 0 0 {name=l119 sig_type=std_logic lab=r2a_4}
C {devices/lab_pin.sym} 640 -50 0 0 {name=l120 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 -50 0 0 {name=R2A_13
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l121 sig_type=std_logic lab=r2a_4}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l122 sig_type=std_logic lab=r2a_5}
C {devices/lab_pin.sym} 700 -50 0 0 {name=l123 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 780 -50 0 0 {name=R2A_14
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l124 sig_type=std_logic lab=r2a_4}
C {devices/lab_pin.sym} 780 -20 0 0 {name=l125 sig_type=std_logic lab=r2a_5}
C {devices/lab_pin.sym} 760 -50 0 0 {name=l126 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 840 -50 0 0 {name=R2A_15
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -80 0 0 {name=l127 sig_type=std_logic lab=r2a_4}
C {devices/lab_pin.sym} 840 -20 0 0 {name=l128 sig_type=std_logic lab=r2a_5}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l129 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 900 -50 0 0 {name=R2A_16
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l130 sig_type=std_logic lab=r2a_5}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l131 sig_type=std_logic lab=r2a_6}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l132 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 -50 0 0 {name=R2A_17
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -80 0 0 {name=l133 sig_type=std_logic lab=r2a_5}
C {devices/lab_pin.sym} 960 -20 0 0 {name=l134 sig_type=std_logic lab=r2a_6}
C {devices/lab_pin.sym} 940 -50 0 0 {name=l135 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1020 -50 0 0 {name=R2A_18
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l136 sig_type=std_logic lab=r2a_5}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l137 sig_type=std_logic lab=r2a_6}
C {devices/lab_pin.sym} 1000 -50 0 0 {name=l138 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1080 -50 0 0 {name=R2A_19
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l139 sig_type=std_logic lab=r2a_6}
C {devices/lab_pin.sym} 1080 -20 0 0 {name=l140 sig_type=std_logic lab=r2a_7}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l141 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1140 -50 0 0 {name=R2A_20
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 -80 0 0 {name=l142 sig_type=std_logic lab=r2a_6}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l143 sig_type=std_logic lab=r2a_7}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l144 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 -50 0 0 {name=R2A_21
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=l145 sig_type=std_logic lab=r2a_6}
C {devices/lab_pin.sym} 1200 -20 0 0 {name=l146 sig_type=std_logic lab=r2a_7}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l147 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1260 -50 0 0 {name=R2A_22
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 -80 0 0 {name=l148 sig_type=std_logic lab=r2a_7}
C {devices/lab_pin.sym} 1260 -20 0 0 {name=l149 sig_type=std_logic lab=r2a_8}
C {devices/lab_pin.sym} 1240 -50 0 0 {name=l150 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1320 -50 0 0 {name=R2A_23
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l151 sig_type=std_logic lab=r2a_7}
C {devices/lab_pin.sym} 1320 -20 0 0 {name=l152 sig_type=std_logic lab=r2a_8}
C {devices/lab_pin.sym} 1300 -50 0 0 {name=l153 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1380 -50 0 0 {name=R2A_24
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l154 sig_type=std_logic lab=r2a_7}
C {devices/lab_pin.sym} 1380 -20 0 0 {name=l155 sig_type=std_logic lab=r2a_8}
C {devices/lab_pin.sym} 1360 -50 0 0 {name=l156 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1440 -50 0 0 {name=R2A_25
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 -80 0 0 {name=l157 sig_type=std_logic lab=r2a_8}
C {devices/lab_pin.sym} 1440 -20 0 0 {name=l158 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l159 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1500 -50 0 0 {name=R2A_26
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -80 0 0 {name=l160 sig_type=std_logic lab=r2a_8}
C {devices/lab_pin.sym} 1500 -20 0 0 {name=l161 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l162 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1560 -50 0 0 {name=R2A_27
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -80 0 0 {name=l163 sig_type=std_logic lab=r2a_8}
C {devices/lab_pin.sym} 1560 -20 0 0 {name=l164 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1540 -50 0 0 {name=l165 sig_type=std_logic lab=vssa}
T {r2a nine elements, 82k, ratio 9 puts vtop near 1.215 V} 0 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 100 0 0 {name=R2B_1
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l166 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 0 130 0 0 {name=l167 sig_type=std_logic lab=r2b_1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l168 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 60 100 0 0 {name=R2B_2
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 70 0 0 {name=l169 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 60 130 0 0 {name=l170 sig_type=std_logic lab=r2b_1}
C {devices/lab_pin.sym} 40 100 0 0 {name=l171 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 120 100 0 0 {name=R2B_3
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 70 0 0 {name=l172 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 120 130 0 0 {name=l173 sig_type=std_logic lab=r2b_1}
C {devices/lab_pin.sym} 100 100 0 0 {name=l174 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 180 100 0 0 {name=R2B_4
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 70 0 0 {name=l175 sig_type=std_logic lab=r2b_1}
C {devices/lab_pin.sym} 180 130 0 0 {name=l176 sig_type=std_logic lab=r2b_2}
C {devices/lab_pin.sym} 160 100 0 0 {name=l177 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 240 100 0 0 {name=R2B_5
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 70 0 0 {name=l178 sig_type=std_logic lab=r2b_1}
C {devices/lab_pin.sym} 240 130 0 0 {name=l179 sig_type=std_logic lab=r2b_2}
C {devices/lab_pin.sym} 220 100 0 0 {name=l180 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 100 0 0 {name=R2B_6
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 70 0 0 {name=l181 sig_type=std_logic lab=r2b_1}
C {devices/lab_pin.sym} 300 130 0 0 {name=l182 sig_type=std_logic lab=r2b_2}
C {devices/lab_pin.sym} 280 100 0 0 {name=l183 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 360 100 0 0 {name=R2B_7
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 70 0 0 {name=l184 sig_type=std_logic lab=r2b_2}
C {devices/lab_pin.sym} 360 130 0 0 {name=l185 sig_type=std_logic lab=r2b_3}
C {devices/lab_pin.sym} 340 100 0 0 {name=l186 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 420 100 0 0 {name=R2B_8
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 70 0 0 {name=l187 sig_type=std_logic lab=r2b_2}
C {devices/lab_pin.sym} 420 130 0 0 {name=l188 sig_type=std_logic lab=r2b_3}
C {devices/lab_pin.sym} 400 100 0 0 {name=l189 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 480 100 0 0 {name=R2B_9
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 70 0 0 {name=l190 sig_type=std_logic lab=r2b_2}
C {devices/lab_pin.sym} 480 130 0 0 {name=l191 sig_type=std_logic lab=r2b_3}
C {devices/lab_pin.sym} 460 100 0 0 {name=l192 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 540 100 0 0 {name=R2B_10
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 70 0 0 {name=l193 sig_type=std_logic lab=r2b_3}
C {devices/lab_pin.sym} 540 130 0 0 {name=l194 sig_type=std_logic lab=r2b_4}
C {devices/lab_pin.sym} 520 100 0 0 {name=l195 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 100 0 0 {name=R2B_11
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l196 sig_type=std_logic lab=r2b_3}
C {devices/lab_pin.sym} 600 130 0 0 {name=l197 sig_type=std_logic lab=r2b_4}
C {devices/lab_pin.sym} 580 100 0 0 {name=l198 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 660 100 0 0 {name=R2B_12
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 70 0 0 {name=l199 sig_type=std_logic lab=r2b_3}
C {devices/lab_pin.sym} 660 130 0 0 {name=l200 sig_type=std_logic lab=r2b_4}
C {devices/lab_pin.sym} 640 100 0 0 {name=l201 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 100 0 0 {name=R2B_13
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 70 0 0 {name=l202 sig_type=std_logic lab=r2b_4}
C {devices/lab_pin.sym} 720 130 0 0 {name=l203 sig_type=std_logic lab=r2b_5}
C {devices/lab_pin.sym} 700 100 0 0 {name=l204 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 780 100 0 0 {name=R2B_14
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 70 0 0 {name=l205 sig_type=std_logic lab=r2b_4}
C {devices/lab_pin.sym} 780 130 0 0 {name=l206 sig_type=std_logic lab=r2b_5}
C {devices/lab_pin.sym} 760 100 0 0 {name=l207 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 840 100 0 0 {name=R2B_15
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 70 0 0 {name=l208 sig_type=std_logic lab=r2b_4}
C {devices/lab_pin.sym} 840 130 0 0 {name=l209 sig_type=std_logic lab=r2b_5}
C {devices/lab_pin.sym} 820 100 0 0 {name=l210 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 900 100 0 0 {name=R2B_16
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 70 0 0 {name=l211 sig_type=std_logic lab=r2b_5}
C {devices/lab_pin.sym} 900 130 0 0 {name=l212 sig_type=std_logic lab=r2b_6}
C {devices/lab_pin.sym} 880 100 0 0 {name=l213 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 960 100 0 0 {name=R2B_17
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 70 0 0 {name=l214 sig_type=std_logic lab=r2b_5}
C {devices/lab_pin.sym} 960 130 0 0 {name=l215 sig_type=std_logic lab=r2b_6}
C {devices/lab_pin.sym} 940 100 0 0 {name=l216 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1020 100 0 0 {name=R2B_18
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l217 sig_type=std_logic lab=r2b_5}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l218 sig_type=std_logic lab=r2b_6}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l219 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1080 100 0 0 {name=R2B_19
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l220 sig_type=std_logic lab=r2b_6}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l221 sig_type=std_logic lab=r2b_7}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l222 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1140 100 0 0 {name=R2B_20
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 70 0 0 {name=l223 sig_type=std_logic lab=r2b_6}
C {devices/lab_pin.sym} 1140 130 0 0 {name=l224 sig_type=std_logic lab=r2b_7}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l225 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 100 0 0 {name=R2B_21
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l226 sig_type=std_logic lab=r2b_6}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l227 sig_type=std_logic lab=r2b_7}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l228 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1260 100 0 0 {name=R2B_22
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l229 sig_type=std_logic lab=r2b_7}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l230 sig_type=std_logic lab=trh}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l231 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1320 100 0 0 {name=R2B_23
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l232 sig_type=std_logic lab=r2b_7}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l233 sig_type=std_logic lab=trh}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l234 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1380 100 0 0 {name=R2B_24
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l235 sig_type=std_logic lab=r2b_7}
C {devices/lab_pin.sym} 1380 130 0 0 {name=l236 sig_type=std_logic lab=trh}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l237 sig_type=std_logic lab=vssa}
T {r2b fixed eight elements, the trim ladder at mid code adds the ninth} 0 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 250 0 0 {name=R5_1
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l238 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 0 280 0 0 {name=l239 sig_type=std_logic lab=r5_1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l240 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 60 250 0 0 {name=R5_2
L=18.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 220 0 0 {name=l241 sig_type=std_logic lab=r5_1}
C {devices/lab_pin.sym} 60 280 0 0 {name=l242 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 40 250 0 0 {name=l243 sig_type=std_logic lab=vssa}
T {r5 two units, 55k with 5 pF gives the 580 kHz output pole} 0 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 400 0 0 {name=R6A_1
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l244 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 430 0 0 {name=l245 sig_type=std_logic lab=r6a_1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l246 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 60 400 0 0 {name=R6A_2
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 370 0 0 {name=l247 sig_type=std_logic lab=r6a_1}
C {devices/lab_pin.sym} 60 430 0 0 {name=l248 sig_type=std_logic lab=r6a_2}
C {devices/lab_pin.sym} 40 400 0 0 {name=l249 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 120 400 0 0 {name=R6A_3
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 370 0 0 {name=l250 sig_type=std_logic lab=r6a_2}
C {devices/lab_pin.sym} 120 430 0 0 {name=l251 sig_type=std_logic lab=r6a_3}
C {devices/lab_pin.sym} 100 400 0 0 {name=l252 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 180 400 0 0 {name=R6A_4
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 370 0 0 {name=l253 sig_type=std_logic lab=r6a_3}
C {devices/lab_pin.sym} 180 430 0 0 {name=l254 sig_type=std_logic lab=r6a_4}
C {devices/lab_pin.sym} 160 400 0 0 {name=l255 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 240 400 0 0 {name=R6A_5
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 370 0 0 {name=l256 sig_type=std_logic lab=r6a_4}
C {devices/lab_pin.sym} 240 430 0 0 {name=l257 sig_type=std_logic lab=r6a_5}
C {devices/lab_pin.sym} 220 400 0 0 {name=l258 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 400 0 0 {name=R6A_6
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l259 sig_type=std_logic lab=r6a_5}
C {devices/lab_pin.sym} 300 430 0 0 {name=l260 sig_type=std_logic lab=r6a_6}
C {devices/lab_pin.sym} 280 400 0 0 {name=l261 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 360 400 0 0 {name=R6A_7
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 370 0 0 {name=l262 sig_type=std_logic lab=r6a_6}
C {devices/lab_pin.sym} 360 430 0 0 {name=l263 sig_type=std_logic lab=r6a_7}
C {devices/lab_pin.sym} 340 400 0 0 {name=l264 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 420 400 0 0 {name=R6A_8
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l265 sig_type=std_logic lab=r6a_7}
C {devices/lab_pin.sym} 420 430 0 0 {name=l266 sig_type=std_logic lab=vhalf}
C {devices/lab_pin.sym} 400 400 0 0 {name=l267 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 650 0 0 {name=R6B_1
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 620 0 0 {name=l268 sig_type=std_logic lab=vhalf}
C {devices/lab_pin.sym} 0 680 0 0 {name=l269 sig_type=std_logic lab=r6b_1}
C {devices/lab_pin.sym} -20 650 0 0 {name=l270 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 60 650 0 0 {name=R6B_2
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 620 0 0 {name=l271 sig_type=std_logic lab=r6b_1}
C {devices/lab_pin.sym} 60 680 0 0 {name=l272 sig_type=std_logic lab=r6b_2}
C {devices/lab_pin.sym} 40 650 0 0 {name=l273 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 120 650 0 0 {name=R6B_3
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 620 0 0 {name=l274 sig_type=std_logic lab=r6b_2}
C {devices/lab_pin.sym} 120 680 0 0 {name=l275 sig_type=std_logic lab=r6b_3}
C {devices/lab_pin.sym} 100 650 0 0 {name=l276 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 180 650 0 0 {name=R6B_4
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 620 0 0 {name=l277 sig_type=std_logic lab=r6b_3}
C {devices/lab_pin.sym} 180 680 0 0 {name=l278 sig_type=std_logic lab=r6b_4}
C {devices/lab_pin.sym} 160 650 0 0 {name=l279 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 240 650 0 0 {name=R6B_5
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 620 0 0 {name=l280 sig_type=std_logic lab=r6b_4}
C {devices/lab_pin.sym} 240 680 0 0 {name=l281 sig_type=std_logic lab=r6b_5}
C {devices/lab_pin.sym} 220 650 0 0 {name=l282 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 650 0 0 {name=R6B_6
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 620 0 0 {name=l283 sig_type=std_logic lab=r6b_5}
C {devices/lab_pin.sym} 300 680 0 0 {name=l284 sig_type=std_logic lab=r6b_6}
C {devices/lab_pin.sym} 280 650 0 0 {name=l285 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 360 650 0 0 {name=R6B_7
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 620 0 0 {name=l286 sig_type=std_logic lab=r6b_6}
C {devices/lab_pin.sym} 360 680 0 0 {name=l287 sig_type=std_logic lab=r6b_7}
C {devices/lab_pin.sym} 340 650 0 0 {name=l288 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 420 650 0 0 {name=R6B_8
L=183
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 620 0 0 {name=l289 sig_type=std_logic lab=r6b_7}
C {devices/lab_pin.sym} 420 680 0 0 {name=l290 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 400 650 0 0 {name=l291 sig_type=std_logic lab=vssa}
T {r6 eight long units each side (2.16 Meg), the ratio sets vref = 1.200 V at mid code with 0.27 uA} 0 320 0 0 0.25 0.25 {}
T {long units keep the deck small; at 7 mV per short unit the voltage coefficient did not need them} 0 345 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 650 0 0 {name=Cvh model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 620 0 0 {name=l292 sig_type=std_logic lab=vhalf}
C {devices/lab_pin.sym} -200 680 0 0 {name=l293 sig_type=std_logic lab=vssa}
T {1 pF on vhalf, a 150 kHz pole with r6, keeps the pre-regulator from closing a loop} -200 560 0 0 0.25 0.25 {}
T {through vpre and the trim gates near the core crossover; smaller, it follows vref within a few us at wake} -200 585 0 0 0.25 0.25 {}
