v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Channel gate drivers} 0 -500 0 0 0.4 0.4 {}
C {ipin.sym} -1000 -460 0 0 {name=p1 lab=COL_RST}
C {ipin.sym} -1000 -430 0 0 {name=p2 lab=SEL}
C {ipin.sym} -1000 -400 0 0 {name=p3 lab=PIX_RST}
C {ipin.sym} -1000 -370 0 0 {name=p4 lab=SAMP_P}
C {ipin.sym} -1000 -340 0 0 {name=p5 lab=SAMP_N}
C {ipin.sym} -1000 -310 0 0 {name=p6 lab=BOT_P}
C {ipin.sym} -1000 -280 0 0 {name=p7 lab=BOT_N}
C {ipin.sym} -1000 -250 0 0 {name=p8 lab=CMP_CLK}
C {ipin.sym} -1000 -220 0 0 {name=p9 lab=DAC7}
C {ipin.sym} -1000 -190 0 0 {name=p10 lab=DAC6}
C {ipin.sym} -1000 -160 0 0 {name=p11 lab=DAC5}
C {ipin.sym} -1000 -130 0 0 {name=p12 lab=DAC4}
C {ipin.sym} -1000 -100 0 0 {name=p13 lab=DAC3}
C {ipin.sym} -1000 -70 0 0 {name=p14 lab=DAC2}
C {ipin.sym} -1000 -40 0 0 {name=p15 lab=DAC1}
C {ipin.sym} -1000 -10 0 0 {name=p16 lab=DAC0}
C {opin.sym} -1000 20 0 1 {name=p17 lab=COL_RST_G}
C {opin.sym} -1000 50 0 1 {name=p18 lab=SEL_G}
C {opin.sym} -1000 80 0 1 {name=p19 lab=RST_GB}
C {opin.sym} -1000 110 0 1 {name=p20 lab=SAMP_P_GB}
C {opin.sym} -1000 140 0 1 {name=p21 lab=SAMP_N_GB}
C {opin.sym} -1000 170 0 1 {name=p22 lab=BOT_P_G}
C {opin.sym} -1000 200 0 1 {name=p23 lab=BOT_LATE_P_G}
C {opin.sym} -1000 230 0 1 {name=p24 lab=BOT_N_G}
C {opin.sym} -1000 260 0 1 {name=p25 lab=BOT_LATE_N_G}
C {opin.sym} -1000 290 0 1 {name=p26 lab=CMP_CLK_G}
C {opin.sym} -1000 320 0 1 {name=p27 lab=D7}
C {opin.sym} -1000 350 0 1 {name=p28 lab=D6}
C {opin.sym} -1000 380 0 1 {name=p29 lab=D5}
C {opin.sym} -1000 410 0 1 {name=p30 lab=D4}
C {opin.sym} -1000 440 0 1 {name=p31 lab=D3}
C {opin.sym} -1000 470 0 1 {name=p32 lab=D2}
C {opin.sym} -1000 500 0 1 {name=p33 lab=D1}
C {opin.sym} -1000 530 0 1 {name=p34 lab=D0}
C {iopin.sym} -1000 560 0 1 {name=p35 lab=VDD}
C {iopin.sym} -1000 590 0 1 {name=p36 lab=VSS}
T {Column reset} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -200 0 0 {name=MPCR1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l38 lab=COL_RST}
C {lab_pin.sym} 60 -170 0 1 {name=l39 lab=COL_RST_B}
C {lab_pin.sym} 60 -200 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 -80 0 0 {name=MNCR1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -110 0 1 {name=l41 lab=COL_RST_B}
C {lab_pin.sym} 20 -80 0 0 {name=l42 lab=COL_RST}
C {lab_pin.sym} 60 -50 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 60 -80 0 1 {name=l44 lab=VSS}
T {fast path, so the switch
opens before SEL_G rises} 100 -130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 0 {name=MPCR2 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l46 lab=COL_RST_B}
C {lab_pin.sym} 460 -170 0 1 {name=l47 lab=COL_RST_G}
C {lab_pin.sym} 460 -200 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 -80 0 0 {name=MNCR2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -110 0 1 {name=l49 lab=COL_RST_G}
C {lab_pin.sym} 420 -80 0 0 {name=l50 lab=COL_RST_B}
C {lab_pin.sym} 460 -50 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 460 -80 0 1 {name=l52 lab=VSS}
T {reset switch gate
and 10 fF of wire} 500 -130 0 0 0.18 0.18 {}
T {Pixel select, rise delayed} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 200 0 0 {name=MPSL1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l54 lab=SEL}
C {lab_pin.sym} 60 230 0 1 {name=l55 lab=SEL_B}
C {lab_pin.sym} 60 200 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 320 0 0 {name=MNSL1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 290 0 1 {name=l57 lab=SEL_B}
C {lab_pin.sym} 20 320 0 0 {name=l58 lab=SEL}
C {lab_pin.sym} 60 350 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 60 320 0 1 {name=l60 lab=VSS}
T {small input
for the 1 kohm source} 100 270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 200 0 0 {name=MPSL2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l62 lab=SEL_B}
C {lab_pin.sym} 460 230 0 1 {name=l63 lab=SEL_A}
C {lab_pin.sym} 460 200 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 320 0 0 {name=MNSL2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 290 0 1 {name=l65 lab=SEL_A}
C {lab_pin.sym} 420 320 0 0 {name=l66 lab=SEL_B}
C {lab_pin.sym} 460 350 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 460 320 0 1 {name=l68 lab=VSS}
T {minimum, into the delay
line and the NAND} 500 270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MPSELD[3:0] W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l70 lab=SEL_A,SLD_1,SLD_2,SLD_3}
C {lab_pin.sym} 860 230 0 1 {name=l71 lab=SLD_1,SLD_2,SLD_3,SEL_D}
C {lab_pin.sym} 860 200 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=MNSELD[3:0] W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l73 lab=SLD_1,SLD_2,SLD_3,SEL_D}
C {lab_pin.sym} 820 320 0 0 {name=l74 lab=SEL_A,SLD_1,SLD_2,SLD_3}
C {lab_pin.sym} 860 350 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 860 320 0 1 {name=l76 lab=VSS}
T {four stages, long channels:
2.7 ns at ff_hot, 4.6 ns at ss_cold} 900 270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 200 0 0 {name=MPASL3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 170 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1320 200 0 0 {name=l78 lab=SEL_A}
C {lab_pin.sym} 1360 230 0 1 {name=l79 lab=SEL_N}
C {lab_pin.sym} 1360 200 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=MPBSL3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1440 200 0 0 {name=l82 lab=SEL_D}
C {lab_pin.sym} 1480 230 0 1 {name=l83 lab=SEL_N}
C {lab_pin.sym} 1480 200 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 320 0 0 {name=MNASL3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 290 0 1 {name=l85 lab=SEL_N}
C {lab_pin.sym} 1320 320 0 0 {name=l86 lab=SEL_A}
C {lab_pin.sym} 1360 350 0 1 {name=l87 lab=SEL_N_S}
C {lab_pin.sym} 1360 320 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 420 0 0 {name=MNBSL3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 390 0 1 {name=l89 lab=SEL_N_S}
C {lab_pin.sym} 1320 420 0 0 {name=l90 lab=SEL_D}
C {lab_pin.sym} 1360 450 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1360 420 0 1 {name=l92 lab=VSS}
T {rise waits for the
delayed copy, fall does not} 1500 270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 200 0 0 {name=MPSL4 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 170 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1920 200 0 0 {name=l94 lab=SEL_N}
C {lab_pin.sym} 1960 230 0 1 {name=l95 lab=SEL_G}
C {lab_pin.sym} 1960 200 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1940 320 0 0 {name=MNSL4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 290 0 1 {name=l97 lab=SEL_G}
C {lab_pin.sym} 1920 320 0 0 {name=l98 lab=SEL_N}
C {lab_pin.sym} 1960 350 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1960 320 0 1 {name=l100 lab=VSS}
T {select gate and
20 fF row line} 2000 270 0 0 0.18 0.18 {}
T {Pixel reset} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 700 0 0 {name=MPPR1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 670 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 20 700 0 0 {name=l102 lab=PIX_RST}
C {lab_pin.sym} 60 730 0 1 {name=l103 lab=RST_GB}
C {lab_pin.sym} 60 700 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 820 0 0 {name=MNPR1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 790 0 1 {name=l105 lab=RST_GB}
C {lab_pin.sym} 20 820 0 0 {name=l106 lab=PIX_RST}
C {lab_pin.sym} 60 850 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 60 820 0 1 {name=l108 lab=VSS}
T {one stage
into a few fF} 100 770 0 0 0.18 0.18 {}
T {Sampler P} 0 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1100 0 0 {name=MPSP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1070 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 20 1100 0 0 {name=l110 lab=SAMP_P}
C {lab_pin.sym} 60 1130 0 1 {name=l111 lab=SAMP_P_1}
C {lab_pin.sym} 60 1100 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 1220 0 0 {name=MNSP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1190 0 1 {name=l113 lab=SAMP_P_1}
C {lab_pin.sym} 20 1220 0 0 {name=l114 lab=SAMP_P}
C {lab_pin.sym} 60 1250 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 60 1220 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 1100 0 0 {name=MPSP2 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1070 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 420 1100 0 0 {name=l118 lab=SAMP_P_1}
C {lab_pin.sym} 460 1130 0 1 {name=l119 lab=SAMP_P_2}
C {lab_pin.sym} 460 1100 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 1220 0 0 {name=MNSP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1190 0 1 {name=l121 lab=SAMP_P_2}
C {lab_pin.sym} 420 1220 0 0 {name=l122 lab=SAMP_P_1}
C {lab_pin.sym} 460 1250 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 460 1220 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 1100 0 0 {name=MPSP3 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 820 1100 0 0 {name=l126 lab=SAMP_P_2}
C {lab_pin.sym} 860 1130 0 1 {name=l127 lab=SAMP_P_GB}
C {lab_pin.sym} 860 1100 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1220 0 0 {name=MNSP3 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1190 0 1 {name=l129 lab=SAMP_P_GB}
C {lab_pin.sym} 820 1220 0 0 {name=l130 lab=SAMP_P_2}
C {lab_pin.sym} 860 1250 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 860 1220 0 1 {name=l132 lab=VSS}
T {taper 1 : 2.5 : 6 for a sharp sampling edge} 400 1300 0 0 0.18 0.18 {}
T {Bottom plates P} 0 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1500 0 0 {name=MPBP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1470 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l134 lab=BOT_P}
C {lab_pin.sym} 60 1530 0 1 {name=l135 lab=BOT_P_B}
C {lab_pin.sym} 60 1500 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 1620 0 0 {name=MNBP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1590 0 1 {name=l137 lab=BOT_P_B}
C {lab_pin.sym} 20 1620 0 0 {name=l138 lab=BOT_P}
C {lab_pin.sym} 60 1650 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 60 1620 0 1 {name=l140 lab=VSS}
T {small input
for the 1 kohm source} 100 1570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1500 0 0 {name=MPBP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1470 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 420 1500 0 0 {name=l142 lab=BOT_P_B}
C {lab_pin.sym} 460 1530 0 1 {name=l143 lab=BOT_P_0}
C {lab_pin.sym} 460 1500 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 1620 0 0 {name=MNBP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1590 0 1 {name=l145 lab=BOT_P_0}
C {lab_pin.sym} 420 1620 0 0 {name=l146 lab=BOT_P_B}
C {lab_pin.sym} 460 1650 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 460 1620 0 1 {name=l148 lab=VSS}
T {minimum, into
the first delay line} 500 1570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1500 0 0 {name=MPBPD1[3:0] W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1470 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 820 1500 0 0 {name=l150 lab=BOT_P_0,BPD1_1,BPD1_2,BPD1_3}
C {lab_pin.sym} 860 1530 0 1 {name=l151 lab=BPD1_1,BPD1_2,BPD1_3,BOT_P_1}
C {lab_pin.sym} 860 1500 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1620 0 0 {name=MNBPD1[3:0] W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1590 0 1 {name=l153 lab=BPD1_1,BPD1_2,BPD1_3,BOT_P_1}
C {lab_pin.sym} 820 1620 0 0 {name=l154 lab=BOT_P_0,BPD1_1,BPD1_2,BPD1_3}
C {lab_pin.sym} 860 1650 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 860 1620 0 1 {name=l156 lab=VSS}
T {plates leave the column
4 ns after the sampler opens} 900 1570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1500 0 0 {name=MPBPD2[3:0] W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 1470 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 1320 1500 0 0 {name=l158 lab=BOT_P_1,BPD2_1,BPD2_2,BPD2_3}
C {lab_pin.sym} 1360 1530 0 1 {name=l159 lab=BPD2_1,BPD2_2,BPD2_3,BOT_P_2}
C {lab_pin.sym} 1360 1500 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1620 0 0 {name=MNBPD2[3:0] W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 1590 0 1 {name=l161 lab=BPD2_1,BPD2_2,BPD2_3,BOT_P_2}
C {lab_pin.sym} 1320 1620 0 0 {name=l162 lab=BOT_P_1,BPD2_1,BPD2_2,BPD2_3}
C {lab_pin.sym} 1360 1650 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1360 1620 0 1 {name=l164 lab=VSS}
T {3.6 ns between BOT_G
and BOT_LATE_G at tt} 1400 1570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1500 0 0 {name=MPABP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1470 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1820 1500 0 0 {name=l166 lab=BOT_P_1}
C {lab_pin.sym} 1860 1530 0 1 {name=l167 lab=BOT_P_N}
C {lab_pin.sym} 1860 1500 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1500 0 0 {name=MPBBP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1470 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1940 1500 0 0 {name=l170 lab=BOT_P_2}
C {lab_pin.sym} 1980 1530 0 1 {name=l171 lab=BOT_P_N}
C {lab_pin.sym} 1980 1500 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1620 0 0 {name=MNABP3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1590 0 1 {name=l173 lab=BOT_P_N}
C {lab_pin.sym} 1820 1620 0 0 {name=l174 lab=BOT_P_1}
C {lab_pin.sym} 1860 1650 0 1 {name=l175 lab=BOT_P_N_S}
C {lab_pin.sym} 1860 1620 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1720 0 0 {name=MNBBP3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1690 0 1 {name=l177 lab=BOT_P_N_S}
C {lab_pin.sym} 1820 1720 0 0 {name=l178 lab=BOT_P_2}
C {lab_pin.sym} 1860 1750 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1860 1720 0 1 {name=l180 lab=VSS}
T {BOT_G rises late
and falls early} 2000 1570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1500 0 0 {name=MPBP4 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1470 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 2420 1500 0 0 {name=l182 lab=BOT_P_N}
C {lab_pin.sym} 2460 1530 0 1 {name=l183 lab=BOT_P_G}
C {lab_pin.sym} 2460 1500 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1620 0 0 {name=MNBP4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1590 0 1 {name=l185 lab=BOT_P_G}
C {lab_pin.sym} 2420 1620 0 0 {name=l186 lab=BOT_P_N}
C {lab_pin.sym} 2460 1650 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 2460 1620 0 1 {name=l188 lab=VSS}
T {nine column switches,
about 30 fF} 2500 1570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1900 0 0 {name=MPABP5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1870 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1820 1900 0 0 {name=l190 lab=BOT_P_1}
C {lab_pin.sym} 1860 1930 0 1 {name=l191 lab=BOT_LATE_P_N_S}
C {lab_pin.sym} 1860 1900 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2000 0 0 {name=MPBBP5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1970 0 1 {name=l193 lab=BOT_LATE_P_N_S}
C {lab_pin.sym} 1820 2000 0 0 {name=l194 lab=BOT_P_2}
C {lab_pin.sym} 1860 2030 0 1 {name=l195 lab=BOT_LATE_P_N}
C {lab_pin.sym} 1860 2000 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2120 0 0 {name=MNABP5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 2090 0 1 {name=l197 lab=BOT_LATE_P_N}
C {lab_pin.sym} 1820 2120 0 0 {name=l198 lab=BOT_P_1}
C {lab_pin.sym} 1860 2150 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1860 2120 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1960 2120 0 0 {name=MNBBP5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 2090 0 1 {name=l201 lab=BOT_LATE_P_N}
C {lab_pin.sym} 1940 2120 0 0 {name=l202 lab=BOT_P_2}
C {lab_pin.sym} 1980 2150 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1980 2120 0 1 {name=l204 lab=VSS}
T {BOT_LATE_G rises early
and falls late} 2000 1970 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1900 0 0 {name=MPBP6 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1870 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 2420 1900 0 0 {name=l206 lab=BOT_LATE_P_N}
C {lab_pin.sym} 2460 1930 0 1 {name=l207 lab=BOT_LATE_P_G}
C {lab_pin.sym} 2460 1900 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 2020 0 0 {name=MNBP6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1990 0 1 {name=l209 lab=BOT_LATE_P_G}
C {lab_pin.sym} 2420 2020 0 0 {name=l210 lab=BOT_LATE_P_N}
C {lab_pin.sym} 2460 2050 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 2460 2020 0 1 {name=l212 lab=VSS}
T {nine decodes,
about 20 fF} 2500 1970 0 0 0.18 0.18 {}
T {Sampler N} 0 2300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 2400 0 0 {name=MPSN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 2370 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 20 2400 0 0 {name=l214 lab=SAMP_N}
C {lab_pin.sym} 60 2430 0 1 {name=l215 lab=SAMP_N_1}
C {lab_pin.sym} 60 2400 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 2520 0 0 {name=MNSN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 2490 0 1 {name=l217 lab=SAMP_N_1}
C {lab_pin.sym} 20 2520 0 0 {name=l218 lab=SAMP_N}
C {lab_pin.sym} 60 2550 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 60 2520 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 2400 0 0 {name=MPSN2 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2370 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 420 2400 0 0 {name=l222 lab=SAMP_N_1}
C {lab_pin.sym} 460 2430 0 1 {name=l223 lab=SAMP_N_2}
C {lab_pin.sym} 460 2400 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 2520 0 0 {name=MNSN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2490 0 1 {name=l225 lab=SAMP_N_2}
C {lab_pin.sym} 420 2520 0 0 {name=l226 lab=SAMP_N_1}
C {lab_pin.sym} 460 2550 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 460 2520 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 2400 0 0 {name=MPSN3 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 820 2400 0 0 {name=l230 lab=SAMP_N_2}
C {lab_pin.sym} 860 2430 0 1 {name=l231 lab=SAMP_N_GB}
C {lab_pin.sym} 860 2400 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 2520 0 0 {name=MNSN3 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2490 0 1 {name=l233 lab=SAMP_N_GB}
C {lab_pin.sym} 820 2520 0 0 {name=l234 lab=SAMP_N_2}
C {lab_pin.sym} 860 2550 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 860 2520 0 1 {name=l236 lab=VSS}
T {taper 1 : 2.5 : 6 for a sharp sampling edge} 400 2600 0 0 0.18 0.18 {}
T {Bottom plates N} 0 2700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 2800 0 0 {name=MPBN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 2770 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 20 2800 0 0 {name=l238 lab=BOT_N}
C {lab_pin.sym} 60 2830 0 1 {name=l239 lab=BOT_N_B}
C {lab_pin.sym} 60 2800 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 2920 0 0 {name=MNBN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 2890 0 1 {name=l241 lab=BOT_N_B}
C {lab_pin.sym} 20 2920 0 0 {name=l242 lab=BOT_N}
C {lab_pin.sym} 60 2950 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 60 2920 0 1 {name=l244 lab=VSS}
T {small input
for the 1 kohm source} 100 2870 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2800 0 0 {name=MPBN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2770 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 420 2800 0 0 {name=l246 lab=BOT_N_B}
C {lab_pin.sym} 460 2830 0 1 {name=l247 lab=BOT_N_0}
C {lab_pin.sym} 460 2800 0 1 {name=l248 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 2920 0 0 {name=MNBN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2890 0 1 {name=l249 lab=BOT_N_0}
C {lab_pin.sym} 420 2920 0 0 {name=l250 lab=BOT_N_B}
C {lab_pin.sym} 460 2950 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 460 2920 0 1 {name=l252 lab=VSS}
T {minimum, into
the first delay line} 500 2870 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2800 0 0 {name=MPBND1[3:0] W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2770 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 820 2800 0 0 {name=l254 lab=BOT_N_0,BND1_1,BND1_2,BND1_3}
C {lab_pin.sym} 860 2830 0 1 {name=l255 lab=BND1_1,BND1_2,BND1_3,BOT_N_1}
C {lab_pin.sym} 860 2800 0 1 {name=l256 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 2920 0 0 {name=MNBND1[3:0] W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2890 0 1 {name=l257 lab=BND1_1,BND1_2,BND1_3,BOT_N_1}
C {lab_pin.sym} 820 2920 0 0 {name=l258 lab=BOT_N_0,BND1_1,BND1_2,BND1_3}
C {lab_pin.sym} 860 2950 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 860 2920 0 1 {name=l260 lab=VSS}
T {plates leave the column
4 ns after the sampler opens} 900 2870 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2800 0 0 {name=MPBND2[3:0] W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 2770 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 1320 2800 0 0 {name=l262 lab=BOT_N_1,BND2_1,BND2_2,BND2_3}
C {lab_pin.sym} 1360 2830 0 1 {name=l263 lab=BND2_1,BND2_2,BND2_3,BOT_N_2}
C {lab_pin.sym} 1360 2800 0 1 {name=l264 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2920 0 0 {name=MNBND2[3:0] W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 2890 0 1 {name=l265 lab=BND2_1,BND2_2,BND2_3,BOT_N_2}
C {lab_pin.sym} 1320 2920 0 0 {name=l266 lab=BOT_N_1,BND2_1,BND2_2,BND2_3}
C {lab_pin.sym} 1360 2950 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 1360 2920 0 1 {name=l268 lab=VSS}
T {3.6 ns between BOT_G
and BOT_LATE_G at tt} 1400 2870 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2800 0 0 {name=MPABN3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 2770 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 1820 2800 0 0 {name=l270 lab=BOT_N_1}
C {lab_pin.sym} 1860 2830 0 1 {name=l271 lab=BOT_N_N}
C {lab_pin.sym} 1860 2800 0 1 {name=l272 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1960 2800 0 0 {name=MPBBN3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 2770 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 1940 2800 0 0 {name=l274 lab=BOT_N_2}
C {lab_pin.sym} 1980 2830 0 1 {name=l275 lab=BOT_N_N}
C {lab_pin.sym} 1980 2800 0 1 {name=l276 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2920 0 0 {name=MNABN3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 2890 0 1 {name=l277 lab=BOT_N_N}
C {lab_pin.sym} 1820 2920 0 0 {name=l278 lab=BOT_N_1}
C {lab_pin.sym} 1860 2950 0 1 {name=l279 lab=BOT_N_N_S}
C {lab_pin.sym} 1860 2920 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1840 3020 0 0 {name=MNBBN3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 2990 0 1 {name=l281 lab=BOT_N_N_S}
C {lab_pin.sym} 1820 3020 0 0 {name=l282 lab=BOT_N_2}
C {lab_pin.sym} 1860 3050 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 1860 3020 0 1 {name=l284 lab=VSS}
T {BOT_G rises late
and falls early} 2000 2870 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 2800 0 0 {name=MPBN4 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 2770 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 2420 2800 0 0 {name=l286 lab=BOT_N_N}
C {lab_pin.sym} 2460 2830 0 1 {name=l287 lab=BOT_N_G}
C {lab_pin.sym} 2460 2800 0 1 {name=l288 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 2920 0 0 {name=MNBN4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 2890 0 1 {name=l289 lab=BOT_N_G}
C {lab_pin.sym} 2420 2920 0 0 {name=l290 lab=BOT_N_N}
C {lab_pin.sym} 2460 2950 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 2460 2920 0 1 {name=l292 lab=VSS}
T {nine column switches,
about 30 fF} 2500 2870 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 3200 0 0 {name=MPABN5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 3170 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 1820 3200 0 0 {name=l294 lab=BOT_N_1}
C {lab_pin.sym} 1860 3230 0 1 {name=l295 lab=BOT_LATE_N_N_S}
C {lab_pin.sym} 1860 3200 0 1 {name=l296 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1840 3300 0 0 {name=MPBBN5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 3270 0 1 {name=l297 lab=BOT_LATE_N_N_S}
C {lab_pin.sym} 1820 3300 0 0 {name=l298 lab=BOT_N_2}
C {lab_pin.sym} 1860 3330 0 1 {name=l299 lab=BOT_LATE_N_N}
C {lab_pin.sym} 1860 3300 0 1 {name=l300 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 3420 0 0 {name=MNABN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 3390 0 1 {name=l301 lab=BOT_LATE_N_N}
C {lab_pin.sym} 1820 3420 0 0 {name=l302 lab=BOT_N_1}
C {lab_pin.sym} 1860 3450 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 1860 3420 0 1 {name=l304 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1960 3420 0 0 {name=MNBBN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 3390 0 1 {name=l305 lab=BOT_LATE_N_N}
C {lab_pin.sym} 1940 3420 0 0 {name=l306 lab=BOT_N_2}
C {lab_pin.sym} 1980 3450 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 1980 3420 0 1 {name=l308 lab=VSS}
T {BOT_LATE_G rises early
and falls late} 2000 3270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 3200 0 0 {name=MPBN6 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 3170 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 2420 3200 0 0 {name=l310 lab=BOT_LATE_N_N}
C {lab_pin.sym} 2460 3230 0 1 {name=l311 lab=BOT_LATE_N_G}
C {lab_pin.sym} 2460 3200 0 1 {name=l312 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 3320 0 0 {name=MNBN6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 3290 0 1 {name=l313 lab=BOT_LATE_N_G}
C {lab_pin.sym} 2420 3320 0 0 {name=l314 lab=BOT_LATE_N_N}
C {lab_pin.sym} 2460 3350 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 2460 3320 0 1 {name=l316 lab=VSS}
T {nine decodes,
about 20 fF} 2500 3270 0 0 0.18 0.18 {}
T {Comparator clock} 0 3600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 3700 0 0 {name=MPCK1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 3670 0 1 {name=l317 lab=VDD}
C {lab_pin.sym} 20 3700 0 0 {name=l318 lab=CMP_CLK}
C {lab_pin.sym} 60 3730 0 1 {name=l319 lab=CMP_CLK_B}
C {lab_pin.sym} 60 3700 0 1 {name=l320 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 3820 0 0 {name=MNCK1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 3790 0 1 {name=l321 lab=CMP_CLK_B}
C {lab_pin.sym} 20 3820 0 0 {name=l322 lab=CMP_CLK}
C {lab_pin.sym} 60 3850 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 60 3820 0 1 {name=l324 lab=VSS}
T {small input
for the 1 kohm source} 100 3770 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 3700 0 0 {name=MPCK2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 3670 0 1 {name=l325 lab=VDD}
C {lab_pin.sym} 420 3700 0 0 {name=l326 lab=CMP_CLK_B}
C {lab_pin.sym} 460 3730 0 1 {name=l327 lab=CMP_CLK_G}
C {lab_pin.sym} 460 3700 0 1 {name=l328 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 3820 0 0 {name=MNCK2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 3790 0 1 {name=l329 lab=CMP_CLK_G}
C {lab_pin.sym} 420 3820 0 0 {name=l330 lab=CMP_CLK_B}
C {lab_pin.sym} 460 3850 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 460 3820 0 1 {name=l332 lab=VSS}
T {comparator tail and
precharge gates, 20 fF} 500 3770 0 0 0.18 0.18 {}
T {Array code} 1000 3600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3700 0 0 {name=MPDA1[7:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3670 0 1 {name=l333 lab=VDD}
C {lab_pin.sym} 1020 3700 0 0 {name=l334 lab=DAC7,DAC6,DAC5,DAC4,DAC3,DAC2,DAC1,DAC0}
C {lab_pin.sym} 1060 3730 0 1 {name=l335 lab=DAC7_B,DAC6_B,DAC5_B,DAC4_B,DAC3_B,DAC2_B,DAC1_B,DAC0_B}
C {lab_pin.sym} 1060 3700 0 1 {name=l336 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3820 0 0 {name=MNDA1[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3790 0 1 {name=l337 lab=DAC7_B,DAC6_B,DAC5_B,DAC4_B,DAC3_B,DAC2_B,DAC1_B,DAC0_B}
C {lab_pin.sym} 1020 3820 0 0 {name=l338 lab=DAC7,DAC6,DAC5,DAC4,DAC3,DAC2,DAC1,DAC0}
C {lab_pin.sym} 1060 3850 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 1060 3820 0 1 {name=l340 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3700 0 0 {name=MPDA2[7:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3670 0 1 {name=l341 lab=VDD}
C {lab_pin.sym} 1420 3700 0 0 {name=l342 lab=DAC7_B,DAC6_B,DAC5_B,DAC4_B,DAC3_B,DAC2_B,DAC1_B,DAC0_B}
C {lab_pin.sym} 1460 3730 0 1 {name=l343 lab=D7,D6,D5,D4,D3,D2,D1,D0}
C {lab_pin.sym} 1460 3700 0 1 {name=l344 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3820 0 0 {name=MNDA2[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3790 0 1 {name=l345 lab=D7,D6,D5,D4,D3,D2,D1,D0}
C {lab_pin.sym} 1420 3820 0 0 {name=l346 lab=DAC7_B,DAC6_B,DAC5_B,DAC4_B,DAC3_B,DAC2_B,DAC1_B,DAC0_B}
C {lab_pin.sym} 1460 3850 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 1460 3820 0 1 {name=l348 lab=VSS}
T {one decode input,
about 5 fF} 1500 3770 0 0 0.18 0.18 {}
T {Wire estimates} -600 -300 0 0 0.3 0.3 {}
C {capa.sym} -560 -200 0 0 {name=CW_COL_RST_G m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -560 -230 0 1 {name=l349 lab=COL_RST_G}
C {lab_pin.sym} -560 -170 0 1 {name=l350 lab=VSS}
C {capa.sym} -560 -60 0 0 {name=CW_SEL_G m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -560 -90 0 1 {name=l351 lab=SEL_G}
C {lab_pin.sym} -560 -30 0 1 {name=l352 lab=VSS}
T {row line} -520 -70 0 0 0.18 0.18 {}
C {capa.sym} -560 80 0 0 {name=CW_RST_GB m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -560 50 0 1 {name=l353 lab=RST_GB}
C {lab_pin.sym} -560 110 0 1 {name=l354 lab=VSS}
C {capa.sym} -560 220 0 0 {name=CW_SAMP_P_GB m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -560 190 0 1 {name=l355 lab=SAMP_P_GB}
C {lab_pin.sym} -560 250 0 1 {name=l356 lab=VSS}
C {capa.sym} -560 360 0 0 {name=CW_SAMP_N_GB m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -560 330 0 1 {name=l357 lab=SAMP_N_GB}
C {lab_pin.sym} -560 390 0 1 {name=l358 lab=VSS}
C {capa.sym} -560 500 0 0 {name=CW_BOT_P_G m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -560 470 0 1 {name=l359 lab=BOT_P_G}
C {lab_pin.sym} -560 530 0 1 {name=l360 lab=VSS}
C {capa.sym} -560 640 0 0 {name=CW_BOT_LATE_P_G m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -560 610 0 1 {name=l361 lab=BOT_LATE_P_G}
C {lab_pin.sym} -560 670 0 1 {name=l362 lab=VSS}
C {capa.sym} -560 780 0 0 {name=CW_BOT_N_G m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -560 750 0 1 {name=l363 lab=BOT_N_G}
C {lab_pin.sym} -560 810 0 1 {name=l364 lab=VSS}
C {capa.sym} -560 920 0 0 {name=CW_BOT_LATE_N_G m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -560 890 0 1 {name=l365 lab=BOT_LATE_N_G}
C {lab_pin.sym} -560 950 0 1 {name=l366 lab=VSS}
C {capa.sym} -560 1060 0 0 {name=CW_CMP_CLK_G m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -560 1030 0 1 {name=l367 lab=CMP_CLK_G}
C {lab_pin.sym} -560 1090 0 1 {name=l368 lab=VSS}
C {capa.sym} -560 1200 0 0 {name=CW_D[7:0] m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -560 1170 0 1 {name=l369 lab=D7,D6,D5,D4,D3,D2,D1,D0}
C {lab_pin.sym} -560 1230 0 1 {name=l370 lab=VSS}
T {one a code line} -520 1190 0 0 0.18 0.18 {}
