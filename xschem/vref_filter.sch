v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four 14k in parallel make 3.5k, drop under 0.1 V at 125 C and code 63} 0 -270 0 0 0.2 0.2 {}
T {long units, a short xhigh_po turns negative in the model near 8 V per um} 0 -240 0 0 0.2 0.2 {}
T {26 units of 29.6 um square give 46 pF and a corner near 1 MHz} 300 -330 0 0 0.2 0.2 {}
T {the pdk draws a mim cap no wider than 30 um} 300 -300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vpre}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=vcore}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 -150 0 0 {name=RF1
L=9.46
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l1 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l2 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l3 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 60 -150 0 0 {name=RF2
L=9.46
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 -180 0 0 {name=l4 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 60 -120 0 0 {name=l5 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 40 -150 0 0 {name=l6 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 120 -150 0 0 {name=RF3
L=9.46
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l7 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l8 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l9 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 180 -150 0 0 {name=RF4
L=9.46
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l10 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l11 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 160 -150 0 0 {name=l12 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -150 0 0 {name=CF1 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l13 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l14 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -150 0 0 {name=CF2 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -180 0 0 {name=l15 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l16 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -150 0 0 {name=CF3 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l17 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l18 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -150 0 0 {name=CF4 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l19 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l20 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -150 0 0 {name=CF5 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l21 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l22 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=CF6 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l23 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -150 0 0 {name=CF7 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -180 0 0 {name=l25 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 660 -120 0 0 {name=l26 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -150 0 0 {name=CF8 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l27 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l28 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -150 0 0 {name=CF9 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l29 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -150 0 0 {name=CF10 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -180 0 0 {name=l31 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 840 -120 0 0 {name=l32 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -150 0 0 {name=CF11 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -180 0 0 {name=l33 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 900 -120 0 0 {name=l34 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -150 0 0 {name=CF12 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l35 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 960 -120 0 0 {name=l36 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -150 0 0 {name=CF13 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l37 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l38 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -30 0 0 {name=CF14 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l39 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 300 0 0 0 {name=l40 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -30 0 0 {name=CF15 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -60 0 0 {name=l41 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 360 0 0 0 {name=l42 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -30 0 0 {name=CF16 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l43 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 420 0 0 0 {name=l44 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -30 0 0 {name=CF17 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l45 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 480 0 0 0 {name=l46 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -30 0 0 {name=CF18 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l47 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 540 0 0 0 {name=l48 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -30 0 0 {name=CF19 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l49 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 600 0 0 0 {name=l50 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -30 0 0 {name=CF20 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -60 0 0 {name=l51 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 660 0 0 0 {name=l52 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -30 0 0 {name=CF21 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l53 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 720 0 0 0 {name=l54 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -30 0 0 {name=CF22 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l55 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 780 0 0 0 {name=l56 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -30 0 0 {name=CF23 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -60 0 0 {name=l57 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 840 0 0 0 {name=l58 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -30 0 0 {name=CF24 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l59 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 900 0 0 0 {name=l60 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -30 0 0 {name=CF25 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -60 0 0 {name=l61 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 960 0 0 0 {name=l62 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -30 0 0 {name=CF26 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l63 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l64 sig_type=std_logic lab=vssa}
