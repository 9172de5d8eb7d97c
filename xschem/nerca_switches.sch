v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column reset and top-plate samplers} 0 -380 0 0 0.4 0.4 {}
T {MRST: regular-threshold NMOS for low off leakage on the column.
W 0.42 u L 0.3 u empties the line and one array from 0.9 V to 0.1 mV
in 130 ns at ss_cold, with a gate of about 1 fF.} 100 -300 0 0 0.2 0.2 {}
T {MSP, MSN: VCM of 1.45 V leaves these PMOS 0.45 V of overdrive at ss_cold.
W 2 u L 0.15 u: 5 ns with the array at ss_cold. The pedestal they leave
on each top plate is about 1 mV at tt and common to both sides.} 100 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -200 0 0 {name=MRST W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=l1 lab=COL}
C {lab_pin.sym} 20 -200 0 0 {name=l2 lab=COL_RST_G}
C {lab_pin.sym} 60 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 60 -200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MSP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l5 lab=VCM}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=SAMP_P_GB}
C {lab_pin.sym} 60 30 0 1 {name=l7 lab=TOPP}
C {lab_pin.sym} 60 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MSN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l9 lab=VCM}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=SAMP_N_GB}
C {lab_pin.sym} 360 30 0 1 {name=l11 lab=TOPN}
C {lab_pin.sym} 360 0 0 1 {name=l12 lab=VDD}
C {iopin.sym} -200 -340 0 1 {name=p1 lab=COL}
C {iopin.sym} -200 -310 0 1 {name=p2 lab=TOPP}
C {iopin.sym} -200 -280 0 1 {name=p3 lab=TOPN}
C {iopin.sym} -200 -250 0 1 {name=p4 lab=VCM}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=COL_RST_G}
C {ipin.sym} -200 -190 0 0 {name=p6 lab=SAMP_P_GB}
C {ipin.sym} -200 -160 0 0 {name=p7 lab=SAMP_N_GB}
C {iopin.sym} -200 -130 0 1 {name=p8 lab=VDD}
C {iopin.sym} -200 -100 0 1 {name=p9 lab=VSS}
