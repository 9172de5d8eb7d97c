v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3T pixel} 40 -330 0 0 0.4 0.4 {}
T {MRST: small PMOS, passes VPIX with no threshold drop;
0.75 us of reset leaves PD within microvolts of VPIX} 160 -250 0 0 0.2 0.2 {}
T {MSF: L 0.5 u for matching and a flatter body-effect curve;
W 2 u charges 2.2 pF by 0.8 V in 0.5 us at ss_cold} 360 -140 0 0 0.2 0.2 {}
T {MSEL: sized like MSF so its threshold does not
clip the dark end at ss_cold (review finding R6)} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MRST W=0.55 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 lab=VPIX}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=RST_GB}
C {lab_pin.sym} 120 -170 0 1 {name=l3 lab=PD}
C {lab_pin.sym} 120 -200 0 1 {name=l4 lab=VDDPIX}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=MSF W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l5 lab=VDDPIX}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 320 -70 0 1 {name=l7 lab=SF}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 20 0 0 {name=MSEL W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -10 0 1 {name=l9 lab=SF}
C {lab_pin.sym} 280 20 0 0 {name=l10 lab=SEL_G}
C {lab_pin.sym} 320 50 0 1 {name=l11 lab=COL}
C {lab_pin.sym} 320 20 0 1 {name=l12 lab=VSS}
C {iopin.sym} -100 -300 0 1 {name=p1 lab=VDDPIX}
C {iopin.sym} -100 -270 0 1 {name=p2 lab=VPIX}
C {iopin.sym} -100 -240 0 1 {name=p3 lab=PD}
C {iopin.sym} -100 -210 0 1 {name=p4 lab=COL}
C {ipin.sym} -100 -180 0 0 {name=p5 lab=RST_GB}
C {ipin.sym} -100 -150 0 0 {name=p6 lab=SEL_G}
C {iopin.sym} -100 -120 0 1 {name=p7 lab=VSS}
