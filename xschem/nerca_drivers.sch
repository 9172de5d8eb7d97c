v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Channel gate drivers} 0 -560 0 0 0.4 0.4 {}
T {Every PMOS is L 0.2 u or longer, because at 0.15 u the kit PMOS leaks about 50 nA/u at ff_hot and 85 C.} 0 -510 0 0 0.2 0.2 {}
C {ipin.sym} -1000 -460 0 0 {name=p1 lab=COL_RST}
C {ipin.sym} -1000 -430 0 0 {name=p2 lab=SEL}
C {ipin.sym} -1000 -400 0 0 {name=p3 lab=PIX_RST}
C {ipin.sym} -1000 -370 0 0 {name=p4 lab=SAMP_P}
C {ipin.sym} -1000 -340 0 0 {name=p5 lab=SAMP_N}
C {ipin.sym} -1000 -310 0 0 {name=p6 lab=BOT_P}
C {ipin.sym} -1000 -280 0 0 {name=p7 lab=BOT_N}
C {ipin.sym} -1000 -250 0 0 {name=p8 lab=CMP_CLK}
C {opin.sym} -1000 -220 0 1 {name=p9 lab=COL_RST_G}
C {opin.sym} -1000 -190 0 1 {name=p10 lab=SEL_G}
C {opin.sym} -1000 -160 0 1 {name=p11 lab=RST_GB}
C {opin.sym} -1000 -130 0 1 {name=p12 lab=SAMP_P_GB}
C {opin.sym} -1000 -100 0 1 {name=p13 lab=SAMP_N_GB}
C {opin.sym} -1000 -70 0 1 {name=p14 lab=BOT_P_G}
C {opin.sym} -1000 -40 0 1 {name=p15 lab=BOT_LATE_P_G}
C {opin.sym} -1000 -10 0 1 {name=p16 lab=BOT_N_G}
C {opin.sym} -1000 20 0 1 {name=p17 lab=BOT_LATE_N_G}
C {opin.sym} -1000 50 0 1 {name=p18 lab=CMP_CLK_G}
C {iopin.sym} -1000 80 0 1 {name=p19 lab=VDD}
C {iopin.sym} -1000 110 0 1 {name=p20 lab=VSS}
T {Column reset} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -200 0 0 {name=MPCR1 W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l22 lab=COL_RST}
C {lab_pin.sym} 60 -170 0 1 {name=l23 lab=COL_RST_B}
C {lab_pin.sym} 60 -200 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 -80 0 0 {name=MNCR1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -110 0 1 {name=l25 lab=COL_RST_B}
C {lab_pin.sym} 20 -80 0 0 {name=l26 lab=COL_RST}
C {lab_pin.sym} 60 -50 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 60 -80 0 1 {name=l28 lab=VSS}
T {fast path, so the switch
opens before SEL_G rises} 150 -160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 0 {name=MPCR2 W=2.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l30 lab=COL_RST_B}
C {lab_pin.sym} 460 -170 0 1 {name=l31 lab=COL_RST_G}
C {lab_pin.sym} 460 -200 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 -80 0 0 {name=MNCR2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -110 0 1 {name=l33 lab=COL_RST_G}
C {lab_pin.sym} 420 -80 0 0 {name=l34 lab=COL_RST_B}
C {lab_pin.sym} 460 -50 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 460 -80 0 1 {name=l36 lab=VSS}
T {reset switch gate
and 10 fF of wire} 550 -160 0 0 0.18 0.18 {}
T {Pixel select, both edges delayed} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 200 0 0 {name=MPSL2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l46 lab=SEL}
C {lab_pin.sym} 460 230 0 1 {name=l47 lab=SEL_DB}
C {lab_pin.sym} 460 200 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 320 0 0 {name=MNSL2 W=0.42 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 290 0 1 {name=l49 lab=SEL_DB}
C {lab_pin.sym} 420 320 0 0 {name=l50 lab=SEL}
C {lab_pin.sym} 460 350 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 460 320 0 1 {name=l52 lab=VSS}
T {NMOS L 12 u holds SEL_G low
until the column reset is off,
PMOS L 2 u holds it high
until the sampler is open} 550 240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MPASL3 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l54 lab=SEL_DB}
C {lab_pin.sym} 860 230 0 1 {name=l55 lab=SEL_G}
C {lab_pin.sym} 860 200 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 420 0 0 {name=MNASL3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 390 0 1 {name=l61 lab=SEL_G}
C {lab_pin.sym} 820 420 0 0 {name=l62 lab=SEL_DB}
C {lab_pin.sym} 860 450 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 860 420 0 1 {name=l64 lab=VSS}
T {select gate and
20 fF row line} 1050 240 0 0 0.18 0.18 {}
T {Pixel reset} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 800 0 0 {name=MPPR1 W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 770 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l70 lab=PIX_RST}
C {lab_pin.sym} 60 830 0 1 {name=l71 lab=RST_GB}
C {lab_pin.sym} 60 800 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 920 0 0 {name=MNPR1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 890 0 1 {name=l73 lab=RST_GB}
C {lab_pin.sym} 20 920 0 0 {name=l74 lab=PIX_RST}
C {lab_pin.sym} 60 950 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 60 920 0 1 {name=l76 lab=VSS}
T {one stage
into a few fF} 150 840 0 0 0.18 0.18 {}
T {Sampler and bottom plates P} 0 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1200 0 0 {name=MPSP W=2.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1170 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l78 lab=SAMP_P}
C {lab_pin.sym} 60 1230 0 1 {name=l79 lab=SAMP_P_GB}
C {lab_pin.sym} 60 1200 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 1320 0 0 {name=MNSP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1290 0 1 {name=l81 lab=SAMP_P_GB}
C {lab_pin.sym} 20 1320 0 0 {name=l82 lab=SAMP_P}
C {lab_pin.sym} 60 1350 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 60 1320 0 1 {name=l84 lab=VSS}
T {one stage into the sampler
gate and 10 fF of wire} 150 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1200 0 0 {name=MPBP1 W=0.42 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1170 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 420 1200 0 0 {name=l86 lab=BOT_P}
C {lab_pin.sym} 460 1230 0 1 {name=l87 lab=BOT_P_1}
C {lab_pin.sym} 460 1200 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 1320 0 0 {name=MNBP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1290 0 1 {name=l89 lab=BOT_P_1}
C {lab_pin.sym} 420 1320 0 0 {name=l90 lab=BOT_P}
C {lab_pin.sym} 460 1350 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 460 1320 0 1 {name=l92 lab=VSS}
T {PMOS L 3 u: BOT_G falls 3.4 ns
after the sampler opens at ff_hot} 550 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=MPBP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=l94 lab=BOT_P_1}
C {lab_pin.sym} 860 1230 0 1 {name=l95 lab=BOT_P_2}
C {lab_pin.sym} 860 1200 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1320 0 0 {name=MNBP2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l97 lab=BOT_P_2}
C {lab_pin.sym} 820 1320 0 0 {name=l98 lab=BOT_P_1}
C {lab_pin.sym} 860 1350 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 860 1320 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1200 0 0 {name=MPBP3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l102 lab=BOT_P_2}
C {lab_pin.sym} 1260 1230 0 1 {name=l103 lab=BOT_P_3}
C {lab_pin.sym} 1260 1200 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1320 0 0 {name=MNBP3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1290 0 1 {name=l105 lab=BOT_P_3}
C {lab_pin.sym} 1220 1320 0 0 {name=l106 lab=BOT_P_2}
C {lab_pin.sym} 1260 1350 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1260 1320 0 1 {name=l108 lab=VSS}
T {two long-channel stages, 1.2 ns or more
between the COL and reference switches} 950 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1200 0 0 {name=MPABP4 W=3 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1170 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1620 1200 0 0 {name=l110 lab=BOT_P_1}
C {lab_pin.sym} 1660 1230 0 1 {name=l111 lab=BOT_P_G_S}
C {lab_pin.sym} 1660 1200 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1300 0 0 {name=MPBBP4 W=3 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1270 0 1 {name=l113 lab=BOT_P_G_S}
C {lab_pin.sym} 1620 1300 0 0 {name=l114 lab=BOT_P_3}
C {lab_pin.sym} 1660 1330 0 1 {name=l115 lab=BOT_P_G}
C {lab_pin.sym} 1660 1300 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1420 0 0 {name=MNABP4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1390 0 1 {name=l117 lab=BOT_P_G}
C {lab_pin.sym} 1620 1420 0 0 {name=l118 lab=BOT_P_1}
C {lab_pin.sym} 1660 1450 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1660 1420 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1420 0 0 {name=MNBBP4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1390 0 1 {name=l121 lab=BOT_P_G}
C {lab_pin.sym} 1740 1420 0 0 {name=l122 lab=BOT_P_3}
C {lab_pin.sym} 1780 1450 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1780 1420 0 1 {name=l124 lab=VSS}
T {BOT_G rises late and falls early,
nine column switches and 15 fF of wire} 1850 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 1200 0 0 {name=MPABP5 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 1170 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2120 1200 0 0 {name=l126 lab=BOT_P_1}
C {lab_pin.sym} 2160 1230 0 1 {name=l127 lab=BOT_LATE_P_G}
C {lab_pin.sym} 2160 1200 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2260 1200 0 0 {name=MPBBP5 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1170 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 2240 1200 0 0 {name=l130 lab=BOT_P_3}
C {lab_pin.sym} 2280 1230 0 1 {name=l131 lab=BOT_LATE_P_G}
C {lab_pin.sym} 2280 1200 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2140 1320 0 0 {name=MNABP5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 1290 0 1 {name=l133 lab=BOT_LATE_P_G}
C {lab_pin.sym} 2120 1320 0 0 {name=l134 lab=BOT_P_1}
C {lab_pin.sym} 2160 1350 0 1 {name=l135 lab=BOT_LATE_P_G_S}
C {lab_pin.sym} 2160 1320 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2140 1420 0 0 {name=MNBBP5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 1390 0 1 {name=l137 lab=BOT_LATE_P_G_S}
C {lab_pin.sym} 2120 1420 0 0 {name=l138 lab=BOT_P_3}
C {lab_pin.sym} 2160 1450 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2160 1420 0 1 {name=l140 lab=VSS}
T {BOT_LATE_G rises early and falls late,
nine decodes or one reference gate} 2350 1240 0 0 0.18 0.18 {}
T {Sampler and bottom plates N} 0 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1800 0 0 {name=MPSN W=2.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1770 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 20 1800 0 0 {name=l142 lab=SAMP_N}
C {lab_pin.sym} 60 1830 0 1 {name=l143 lab=SAMP_N_GB}
C {lab_pin.sym} 60 1800 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 1920 0 0 {name=MNSN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1890 0 1 {name=l145 lab=SAMP_N_GB}
C {lab_pin.sym} 20 1920 0 0 {name=l146 lab=SAMP_N}
C {lab_pin.sym} 60 1950 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 60 1920 0 1 {name=l148 lab=VSS}
T {one stage into the sampler
gate and 10 fF of wire} 150 1840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1800 0 0 {name=MPBN1 W=0.42 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1770 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 420 1800 0 0 {name=l150 lab=BOT_N}
C {lab_pin.sym} 460 1830 0 1 {name=l151 lab=BOT_N_1}
C {lab_pin.sym} 460 1800 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 1920 0 0 {name=MNBN1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1890 0 1 {name=l153 lab=BOT_N_1}
C {lab_pin.sym} 420 1920 0 0 {name=l154 lab=BOT_N}
C {lab_pin.sym} 460 1950 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 460 1920 0 1 {name=l156 lab=VSS}
T {PMOS L 3 u: BOT_G falls 3.4 ns
after the sampler opens at ff_hot} 550 1840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1800 0 0 {name=MPBN2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1770 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 820 1800 0 0 {name=l158 lab=BOT_N_1}
C {lab_pin.sym} 860 1830 0 1 {name=l159 lab=BOT_N_2}
C {lab_pin.sym} 860 1800 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1920 0 0 {name=MNBN2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1890 0 1 {name=l161 lab=BOT_N_2}
C {lab_pin.sym} 820 1920 0 0 {name=l162 lab=BOT_N_1}
C {lab_pin.sym} 860 1950 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 860 1920 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1800 0 0 {name=MPBN3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1220 1800 0 0 {name=l166 lab=BOT_N_2}
C {lab_pin.sym} 1260 1830 0 1 {name=l167 lab=BOT_N_3}
C {lab_pin.sym} 1260 1800 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1920 0 0 {name=MNBN3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1890 0 1 {name=l169 lab=BOT_N_3}
C {lab_pin.sym} 1220 1920 0 0 {name=l170 lab=BOT_N_2}
C {lab_pin.sym} 1260 1950 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1260 1920 0 1 {name=l172 lab=VSS}
T {two long-channel stages, 1.2 ns or more
between the COL and reference switches} 950 1840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1800 0 0 {name=MPABN4 W=3 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1770 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1620 1800 0 0 {name=l174 lab=BOT_N_1}
C {lab_pin.sym} 1660 1830 0 1 {name=l175 lab=BOT_N_G_S}
C {lab_pin.sym} 1660 1800 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1900 0 0 {name=MPBBN4 W=3 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1870 0 1 {name=l177 lab=BOT_N_G_S}
C {lab_pin.sym} 1620 1900 0 0 {name=l178 lab=BOT_N_3}
C {lab_pin.sym} 1660 1930 0 1 {name=l179 lab=BOT_N_G}
C {lab_pin.sym} 1660 1900 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2020 0 0 {name=MNABN4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1990 0 1 {name=l181 lab=BOT_N_G}
C {lab_pin.sym} 1620 2020 0 0 {name=l182 lab=BOT_N_1}
C {lab_pin.sym} 1660 2050 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1660 2020 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2020 0 0 {name=MNBBN4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1990 0 1 {name=l185 lab=BOT_N_G}
C {lab_pin.sym} 1740 2020 0 0 {name=l186 lab=BOT_N_3}
C {lab_pin.sym} 1780 2050 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1780 2020 0 1 {name=l188 lab=VSS}
T {BOT_G rises late and falls early,
nine column switches and 15 fF of wire} 1850 1840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 1800 0 0 {name=MPABN5 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 1770 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 2120 1800 0 0 {name=l190 lab=BOT_N_1}
C {lab_pin.sym} 2160 1830 0 1 {name=l191 lab=BOT_LATE_N_G}
C {lab_pin.sym} 2160 1800 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2260 1800 0 0 {name=MPBBN5 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1770 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 2240 1800 0 0 {name=l194 lab=BOT_N_3}
C {lab_pin.sym} 2280 1830 0 1 {name=l195 lab=BOT_LATE_N_G}
C {lab_pin.sym} 2280 1800 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2140 1920 0 0 {name=MNABN5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 1890 0 1 {name=l197 lab=BOT_LATE_N_G}
C {lab_pin.sym} 2120 1920 0 0 {name=l198 lab=BOT_N_1}
C {lab_pin.sym} 2160 1950 0 1 {name=l199 lab=BOT_LATE_N_G_S}
C {lab_pin.sym} 2160 1920 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2140 2020 0 0 {name=MNBBN5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 1990 0 1 {name=l201 lab=BOT_LATE_N_G_S}
C {lab_pin.sym} 2120 2020 0 0 {name=l202 lab=BOT_N_3}
C {lab_pin.sym} 2160 2050 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 2160 2020 0 1 {name=l204 lab=VSS}
T {BOT_LATE_G rises early and falls late,
nine decodes or one reference gate} 2350 1840 0 0 0.18 0.18 {}
T {Comparator clock} 0 2300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 2400 0 0 {name=MPCK1 W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 2370 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 20 2400 0 0 {name=l206 lab=CMP_CLK}
C {lab_pin.sym} 60 2430 0 1 {name=l207 lab=CMP_CLK_B}
C {lab_pin.sym} 60 2400 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 2520 0 0 {name=MNCK1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 2490 0 1 {name=l209 lab=CMP_CLK_B}
C {lab_pin.sym} 20 2520 0 0 {name=l210 lab=CMP_CLK}
C {lab_pin.sym} 60 2550 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 60 2520 0 1 {name=l212 lab=VSS}
T {small input
for the 1 kohm source} 150 2440 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2400 0 0 {name=MPCK2 W=4 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2370 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 420 2400 0 0 {name=l214 lab=CMP_CLK_B}
C {lab_pin.sym} 460 2430 0 1 {name=l215 lab=CMP_CLK_G}
C {lab_pin.sym} 460 2400 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 2520 0 0 {name=MNCK2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2490 0 1 {name=l217 lab=CMP_CLK_G}
C {lab_pin.sym} 420 2520 0 0 {name=l218 lab=CMP_CLK_B}
C {lab_pin.sym} 460 2550 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 460 2520 0 1 {name=l220 lab=VSS}
T {comparator tail and
precharge gates, 20 fF} 550 2440 0 0 0.18 0.18 {}
