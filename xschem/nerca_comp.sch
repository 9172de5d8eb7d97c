v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with SR latch} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} 0 90 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} 0 120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 150 0 0 {name=p6 lab=VSS}
T {input pair, ABBA} 360 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M1A
W=6
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 70 0 1 {name=l7 lab=FP}
C {devices/lab_pin.sym} 380 100 0 0 {name=l8 lab=INP}
C {devices/lab_pin.sym} 420 130 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 420 100 0 1 {name=l10 lab=VSS}
T {weak inversion for 0.2 mV noise
low Vt for 0.7 V inputs
units of one pair, ABBA} 340 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 100 0 0 {name=M2A
W=6
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 70 0 1 {name=l11 lab=FN}
C {devices/lab_pin.sym} 640 100 0 0 {name=l12 lab=INN}
C {devices/lab_pin.sym} 680 130 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 680 100 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 100 0 0 {name=M2B
W=6
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 940 70 0 1 {name=l15 lab=FN}
C {devices/lab_pin.sym} 900 100 0 0 {name=l16 lab=INN}
C {devices/lab_pin.sym} 940 130 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 940 100 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 100 0 0 {name=M1B
W=6
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 70 0 1 {name=l19 lab=FP}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l20 lab=INP}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 100 0 0 {name=MTAIL
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 70 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l24 lab=CLK}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1460 100 0 1 {name=l26 lab=VSS}
T {long tail limits the current
31 ns decision at ss_cold, 0.7 V,
37 ns drawn} 1380 150 0 0 0.18 0.18 {}
T {regeneration} 360 270 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 350 0 0 {name=M3
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 320 0 1 {name=l27 lab=LP}
C {devices/lab_pin.sym} 380 350 0 0 {name=l28 lab=LN}
C {devices/lab_pin.sym} 420 380 0 1 {name=l29 lab=FP}
C {devices/lab_pin.sym} 420 350 0 1 {name=l30 lab=VSS}
T {low Vt keeps the pair
saturated at 1.35 V, 1.62 V} 340 400 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 350 0 0 {name=M4
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 320 0 1 {name=l31 lab=LN}
C {devices/lab_pin.sym} 640 350 0 0 {name=l32 lab=LP}
C {devices/lab_pin.sym} 680 380 0 1 {name=l33 lab=FN}
C {devices/lab_pin.sym} 680 350 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 350 0 0 {name=M5
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 320 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 900 350 0 0 {name=l36 lab=LN}
C {devices/lab_pin.sym} 940 380 0 1 {name=l37 lab=LP}
C {devices/lab_pin.sym} 940 350 0 1 {name=l38 lab=VDD}
T {small PMOS pair keeps LP and LN light
and only restores the rails
after the NMOS pair decides} 860 400 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 350 0 0 {name=M6
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 320 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1160 350 0 0 {name=l40 lab=LP}
C {devices/lab_pin.sym} 1200 380 0 1 {name=l41 lab=LN}
C {devices/lab_pin.sym} 1200 350 0 1 {name=l42 lab=VDD}
T {precharge} 360 520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M7
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 570 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l44 lab=CLK}
C {devices/lab_pin.sym} 420 630 0 1 {name=l45 lab=LP}
C {devices/lab_pin.sym} 420 600 0 1 {name=l46 lab=VDD}
T {precharge under 1 ns
at ss_cold} 340 650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 600 0 0 {name=M8
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 570 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 640 600 0 0 {name=l48 lab=CLK}
C {devices/lab_pin.sym} 680 630 0 1 {name=l49 lab=LN}
C {devices/lab_pin.sym} 680 600 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 920 600 0 0 {name=M9
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 570 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 900 600 0 0 {name=l52 lab=CLK}
C {devices/lab_pin.sym} 940 630 0 1 {name=l53 lab=FP}
C {devices/lab_pin.sym} 940 600 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 600 0 0 {name=M10
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l56 lab=CLK}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l57 lab=FN}
C {devices/lab_pin.sym} 1200 600 0 1 {name=l58 lab=VDD}
T {integration capacitors} 360 770 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 850 0 0 {name=CIP model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 820 0 1 {name=l59 lab=LP}
C {devices/lab_pin.sym} 400 880 0 1 {name=l60 lab=VSS}
T {about 27 fF
sets the integrated charge
for 0.2 mV noise} 340 900 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 850 0 0 {name=CIN model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 820 0 1 {name=l61 lab=LN}
C {devices/lab_pin.sym} 660 880 0 1 {name=l62 lab=VSS}
T {latch drive} 360 1020 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=M11
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l64 lab=LP}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l65 lab=SET}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l66 lab=VDD}
T {same load on LP and LN
in either output state} 340 1150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1100 0 0 {name=M12
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1070 0 1 {name=l67 lab=SET}
C {devices/lab_pin.sym} 640 1100 0 0 {name=l68 lab=LP}
C {devices/lab_pin.sym} 680 1130 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 680 1100 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 1100 0 0 {name=M13
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 1070 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 900 1100 0 0 {name=l72 lab=LN}
C {devices/lab_pin.sym} 940 1130 0 1 {name=l73 lab=RESET}
C {devices/lab_pin.sym} 940 1100 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1100 0 0 {name=M14
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l75 lab=RESET}
C {devices/lab_pin.sym} 1160 1100 0 0 {name=l76 lab=LN}
C {devices/lab_pin.sym} 1200 1130 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1200 1100 0 1 {name=l78 lab=VSS}
T {SR latch} 360 1270 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1350 0 0 {name=M15
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1320 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l80 lab=RESET}
C {devices/lab_pin.sym} 420 1380 0 1 {name=l81 lab=N1}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l82 lab=VDD}
T {near-minimum NOR latch, it drives
only OUT and its 10 fF of wire} 340 1400 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1350 0 0 {name=M16
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1320 0 1 {name=l83 lab=N1}
C {devices/lab_pin.sym} 640 1350 0 0 {name=l84 lab=QB}
C {devices/lab_pin.sym} 680 1380 0 1 {name=l85 lab=OUT}
C {devices/lab_pin.sym} 680 1350 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 920 1350 0 0 {name=M17
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 1320 0 1 {name=l87 lab=OUT}
C {devices/lab_pin.sym} 900 1350 0 0 {name=l88 lab=RESET}
C {devices/lab_pin.sym} 940 1380 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 940 1350 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1350 0 0 {name=M18
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1320 0 1 {name=l91 lab=OUT}
C {devices/lab_pin.sym} 1160 1350 0 0 {name=l92 lab=QB}
C {devices/lab_pin.sym} 1200 1380 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1200 1350 0 1 {name=l94 lab=VSS}
T {wider, so neither a DC start
nor a supply ramp leaves
OUT at mid-rail} 1120 1400 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1350 0 0 {name=M19
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1320 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1420 1350 0 0 {name=l96 lab=SET}
C {devices/lab_pin.sym} 1460 1380 0 1 {name=l97 lab=N2}
C {devices/lab_pin.sym} 1460 1350 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1350 0 0 {name=M20
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1320 0 1 {name=l99 lab=N2}
C {devices/lab_pin.sym} 1680 1350 0 0 {name=l100 lab=OUT}
C {devices/lab_pin.sym} 1720 1380 0 1 {name=l101 lab=QB}
C {devices/lab_pin.sym} 1720 1350 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1540 0 0 {name=M21
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l103 lab=QB}
C {devices/lab_pin.sym} 380 1540 0 0 {name=l104 lab=SET}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 420 1540 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 1540 0 0 {name=M22
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1510 0 1 {name=l107 lab=QB}
C {devices/lab_pin.sym} 640 1540 0 0 {name=l108 lab=OUT}
C {devices/lab_pin.sym} 680 1570 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 680 1540 0 1 {name=l110 lab=VSS}
