v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column line} 40 -200 0 0 0.4 0.4 {}
T {CLINE: 22.2 x 22.2 u MIM, about 1 pF,
the line and the select junctions of a column} 140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -100 0 0 {name=CLINE model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 1 {name=l1 lab=COL}
C {lab_pin.sym} 100 -70 0 1 {name=l2 lab=VSS}
C {iopin.sym} -100 -160 0 1 {name=p1 lab=COL}
C {iopin.sym} -100 -130 0 1 {name=p2 lab=VSS}
