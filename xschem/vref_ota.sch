v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=vcore}
C {devices/iopin.sym} -300 -570 0 0 {name=p2 lab=vtop}
C {devices/iopin.sym} -300 -540 0 0 {name=p3 lab=na}
C {devices/iopin.sym} -300 -510 0 0 {name=p4 lab=nb}
C {devices/iopin.sym} -300 -480 0 0 {name=p5 lab=gb}
C {devices/iopin.sym} -300 -450 0 0 {name=p6 lab=ipre}
C {devices/iopin.sym} -300 -420 0 0 {name=p7 lab=pdi}
C {devices/iopin.sym} -300 -390 0 0 {name=p8 lab=pdbi}
C {devices/ipin.sym} -300 -330 0 0 {name=p10 lab=kick}
C {devices/opin.sym} -300 -300 0 0 {name=p11 lab=tnok}
C {devices/iopin.sym} -300 -360 0 0 {name=p9 lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -500 0 0 {name=Mdrv
L=2
W=48
nf=12
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l1 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l3 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l4 sig_type=std_logic lab=vcore}
T {twelve units, 12.3 uA core and divider current} -40 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -500 0 0 {name=Mrep
L=2
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l5 sig_type=std_logic lab=nrep}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l6 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l7 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l8 sig_type=std_logic lab=vcore}
T {one unit, 1/12 copy of mdrv for ipre only} 160 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 -420 0 0 {name=Rrep
L=81
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -450 0 0 {name=l9 sig_type=std_logic lab=nrep}
C {devices/lab_pin.sym} 240 -390 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l11 sig_type=std_logic lab=vssa}
T {600k caps ipre near 2.4x nominal while gb is pulled low} 260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -300 0 0 {name=Mnb
L=4
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l14 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l15 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -300 0 0 {name=Mipre
L=4
W=39
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l16 sig_type=std_logic lab=ipre}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l17 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l18 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l19 sig_type=std_logic lab=vssa}
T {ipre twelve units, 12 uA at 27 C} 560 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -500 0 0 {name=Mpb
L=4
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l22 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l23 sig_type=std_logic lab=vcore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -500 0 0 {name=Mtail
L=4
W=8
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l33 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l34 sig_type=std_logic lab=vcore}
T {tail two units, 4 uA} 560 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -400 0 0 {name=Mina
L=6
W=400
nf=10
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l35 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l36 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l38 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=Minb
L=6
W=400
nf=10
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l39 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l40 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l42 sig_type=std_logic lab=tail}
T {pair 400/6 in weak inversion, area for 0.35 mV offset sigma} 800 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -250 0 0 {name=Mla1
L=20
W=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l43 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l44 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l45 sig_type=std_logic lab=mla_mid}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l46 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -150 0 0 {name=Mla2
L=20
W=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l47 sig_type=std_logic lab=mla_mid}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l48 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l49 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l50 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -250 0 0 {name=Mlb1
L=20
W=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l51 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l52 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l53 sig_type=std_logic lab=mlb_mid}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l54 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -150 0 0 {name=Mlb2
L=20
W=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l55 sig_type=std_logic lab=mlb_mid}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l56 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l57 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l58 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -250 0 0 {name=Mma1
L=20
W=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l59 sig_type=std_logic lab=ym}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l60 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l61 sig_type=std_logic lab=mma_mid}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l62 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -150 0 0 {name=Mma2
L=20
W=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l63 sig_type=std_logic lab=mma_mid}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l64 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l65 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l66 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -250 0 0 {name=Mmb1
L=20
W=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l67 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l68 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1420 -220 0 0 {name=l69 sig_type=std_logic lab=mmb_mid}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l70 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -150 0 0 {name=Mmb2
L=20
W=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l71 sig_type=std_logic lab=mmb_mid}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l72 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l73 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l74 sig_type=std_logic lab=vssa}
T {16/40 loads, offset falls with length, width keeps the pair saturated at the 4x tail of vcore 5.5 V, ff 125 C} 800 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -500 0 0 {name=Mpa
L=20
W=10
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l75 sig_type=std_logic lab=ym}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l76 sig_type=std_logic lab=ym}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l77 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l78 sig_type=std_logic lab=vcore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -500 0 0 {name=Mpo
L=20
W=10
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -470 0 0 {name=l79 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l80 sig_type=std_logic lab=ym}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l81 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l82 sig_type=std_logic lab=vcore}
T {10/20 mirror, source-gate near 1.4 V leaves the nmos mirror its headroom} 1160 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -400 0 0 {name=Cc model=cap_mim_m3_1 W=135 L=135 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l83 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l84 sig_type=std_logic lab=vcore}
T {cc 36 pF to vcore keeps 55 deg with the 4 uA tail and holds mdrv source-gate voltage against vcore ripple} 1560 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=Mpdn
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l85 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l86 sig_type=std_logic lab=pdi}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l87 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l88 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=Mpdg
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l89 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l90 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l91 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l92 sig_type=std_logic lab=vcore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=Mpdp
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l93 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l94 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l95 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l96 sig_type=std_logic lab=vcore}
T {power-down clamps} 200 -20 0 0 0.25 0.25 {}
T {tail reference} 0 920 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 40 1000 0 0 {name=Rr
L=680
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 970 0 0 {name=l97 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} 40 1030 0 0 {name=l98 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l99 sig_type=std_logic lab=vssa}
T {5 Meg, 0.2 uA, a veb that barely follows vcore} 0 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1000 0 0 {name=Mtd
L=2
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 970 0 1 {name=l100 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l101 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l102 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l103 sig_type=std_logic lab=vssa}
T {cancels the vgs of mts} 220 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 520 1000 0 0 {name=Qt
model=pnp_05v5_W3p40L3p40
spiceprefix=X
m=1}
C {devices/lab_pin.sym} 540 970 0 1 {name=l104 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l105 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l106 sig_type=std_logic lab=vssa}
T {veb reference} 480 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1000 0 0 {name=Mts
L=2
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 800 970 0 1 {name=l107 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l108 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l109 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l110 sig_type=std_logic lab=vssa}
T {veb across rt} 740 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1000 0 0 {name=Rt
L=42
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 970 0 0 {name=l111 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 1040 1030 0 0 {name=l112 sig_type=std_logic lab=rts}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l113 sig_type=std_logic lab=vssa}
T {310k, 2 uA in mpb, 4 uA tail at 27 C} 1000 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 1000 0 0 {name=Mbsw
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 970 0 1 {name=l114 sig_type=std_logic lab=rts}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l115 sig_type=std_logic lab=pdbi}
C {devices/lab_pin.sym} 1280 1030 0 1 {name=l116 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1280 1000 0 1 {name=l117 sig_type=std_logic lab=vssa}
T {open in power-down} 1220 1050 0 0 0.2 0.2 {}
T {tail boost during the kick} 0 1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=Mkb
L=2
W=28
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l118 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l119 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l120 sig_type=std_logic lab=rkb}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l121 sig_type=std_logic lab=vssa}
T {seven times mts} -40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 1300 0 0 {name=Rkb
L=12
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 1270 0 0 {name=l122 sig_type=std_logic lab=rkb}
C {devices/lab_pin.sym} 260 1330 0 0 {name=l123 sig_type=std_logic lab=rks}
C {devices/lab_pin.sym} 240 1300 0 0 {name=l124 sig_type=std_logic lab=vssa}
T {tail at 4.5x during the kick, so it follows na in well under 1 us} 220 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1300 0 0 {name=Mks
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l125 sig_type=std_logic lab=rks}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l126 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l127 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l128 sig_type=std_logic lab=vssa}
T {on while the kick pulls} 480 1350 0 0 0.2 0.2 {}
T {tail detector} 0 1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=Mtu
L=4
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l129 sig_type=std_logic lab=vcore}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l130 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l131 sig_type=std_logic lab=tnok}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l132 sig_type=std_logic lab=vcore}
T {a quarter of mpb} -40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1600 0 0 {name=Mtd1
L=20
W=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l133 sig_type=std_logic lab=tnok}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l134 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 280 1630 0 1 {name=l135 sig_type=std_logic lab=tm1}
C {devices/lab_pin.sym} 280 1600 0 1 {name=l136 sig_type=std_logic lab=vssa}
T {half of the xa load} 220 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1600 0 0 {name=Mtd2
L=20
W=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l137 sig_type=std_logic lab=tm1}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l138 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l139 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l140 sig_type=std_logic lab=vssa}
T {tnok low once the pair carries half its tail} 480 1650 0 0 0.2 0.2 {}
