v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary capacitor array, one side} 0 -900 0 0 0.4 0.4 {}
T {Each unit is its own instance, so that each draws its own mismatch. A vector instance such as C7[127:0]
is netlisted as 128 instances. MIM terminal c0 is the capm top plate, the plate with the smaller parasitic,
and goes to TOP. c1 is the met3 bottom plate.} 0 -850 0 0 0.2 0.2 {}
C {iopin.sym} -600 -800 0 1 {name=p1 lab=TOP}
C {iopin.sym} -600 -770 0 1 {name=p2 lab=COL}
C {iopin.sym} -600 -740 0 1 {name=p3 lab=VREFP}
C {iopin.sym} -600 -710 0 1 {name=p4 lab=VREFN}
C {ipin.sym} -600 -680 0 0 {name=p5 lab=BOT_G}
C {ipin.sym} -600 -650 0 0 {name=p6 lab=BOT_LATE_G}
C {ipin.sym} -600 -620 0 0 {name=p7 lab=D7}
C {ipin.sym} -600 -590 0 0 {name=p8 lab=D6}
C {ipin.sym} -600 -560 0 0 {name=p9 lab=D5}
C {ipin.sym} -600 -530 0 0 {name=p10 lab=D4}
C {ipin.sym} -600 -500 0 0 {name=p11 lab=D3}
C {ipin.sym} -600 -470 0 0 {name=p12 lab=D2}
C {ipin.sym} -600 -440 0 0 {name=p13 lab=D1}
C {ipin.sym} -600 -410 0 0 {name=p14 lab=D0}
C {iopin.sym} -600 -380 0 1 {name=p15 lab=VDD}
C {iopin.sym} -600 -350 0 1 {name=p16 lab=VSS}
T {Bottom-plate switches} 0 -420 0 0 0.3 0.3 {}
T {COL switches are L 0.35 u. The LVT threshold is highest at minimum length, and at 0.15 u
the switch had 0.14 V of overdrive with COL at 0.65 V at ss_cold, against 0.24 V now.} 0 -380 0 0 0.2 0.2 {}
T {Capacitor 7, 128 units} 0 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -200 0 0 {name=M7COL W=1.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=l1 lab=B7}
C {lab_pin.sym} 20 -200 0 0 {name=l2 lab=BOT_G}
C {lab_pin.sym} 60 -170 0 1 {name=l3 lab=COL}
C {lab_pin.sym} 60 -200 0 1 {name=l4 lab=VSS}
T {W 1.6 u: 2 ns with 128 units at ss_cold} 120 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -60 0 0 {name=M7REFP W=1.28 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -90 0 1 {name=l5 lab=B7}
C {lab_pin.sym} 20 -60 0 0 {name=l6 lab=G7P}
C {lab_pin.sym} 60 -30 0 1 {name=l7 lab=VREFP}
C {lab_pin.sym} 60 -60 0 1 {name=l8 lab=VSS}
T {W 1.28 u: 1 ns with 128 units at ss_cold} 120 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 80 0 0 {name=M7REFN W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 50 0 1 {name=l9 lab=B7}
C {lab_pin.sym} 20 80 0 0 {name=l10 lab=G7N}
C {lab_pin.sym} 60 110 0 1 {name=l11 lab=VREFN}
C {lab_pin.sym} 60 80 0 1 {name=l12 lab=VSS}
T {W 0.64 u: full gate drive at VREFN,
half the VREFP width} 120 70 0 0 0.18 0.18 {}
T {Capacitor 6, 64 units} 400 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -200 0 0 {name=M6COL W=0.8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -230 0 1 {name=l13 lab=B6}
C {lab_pin.sym} 420 -200 0 0 {name=l14 lab=BOT_G}
C {lab_pin.sym} 460 -170 0 1 {name=l15 lab=COL}
C {lab_pin.sym} 460 -200 0 1 {name=l16 lab=VSS}
T {W 0.8 u: 2 ns with 64 units} 520 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -60 0 0 {name=M6REFP W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -90 0 1 {name=l17 lab=B6}
C {lab_pin.sym} 420 -60 0 0 {name=l18 lab=G6P}
C {lab_pin.sym} 460 -30 0 1 {name=l19 lab=VREFP}
C {lab_pin.sym} 460 -60 0 1 {name=l20 lab=VSS}
T {W 0.64 u: 1 ns with 64 units} 520 -70 0 0 0.18 0.18 {}
T {Capacitors 5 to 0, 32 to 1 units} 800 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -200 0 0 {name=M5COL,M4COL,M3COL,M2COL,M1COL,M0COL W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -230 0 1 {name=l21 lab=B5,B4,B3,B2,B1,B0}
C {lab_pin.sym} 820 -200 0 0 {name=l22 lab=BOT_G}
C {lab_pin.sym} 860 -170 0 1 {name=l23 lab=COL}
C {lab_pin.sym} 860 -200 0 1 {name=l24 lab=VSS}
T {W 0.42 u, minimum: 2 ns or less} 920 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -60 0 0 {name=M5REFP,M4REFP,M3REFP,M2REFP,M1REFP,M0REFP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -90 0 1 {name=l25 lab=B5,B4,B3,B2,B1,B0}
C {lab_pin.sym} 820 -60 0 0 {name=l26 lab=G5P,G4P,G3P,G2P,G1P,G0P}
C {lab_pin.sym} 860 -30 0 1 {name=l27 lab=VREFP}
C {lab_pin.sym} 860 -60 0 1 {name=l28 lab=VSS}
T {W 0.42 u, minimum: 1 ns or less} 920 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 80 0 0 {name=M6REFN,M5REFN,M4REFN,M3REFN,M2REFN,M1REFN,M0REFN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 50 0 1 {name=l29 lab=B6,B5,B4,B3,B2,B1,B0}
C {lab_pin.sym} 820 80 0 0 {name=l30 lab=G6N,G5N,G4N,G3N,G2N,G1N,G0N}
C {lab_pin.sym} 860 110 0 1 {name=l31 lab=VREFN}
C {lab_pin.sym} 860 80 0 1 {name=l32 lab=VSS}
T {capacitors 6 to 0, W 0.42 u, minimum} 920 70 0 0 0.18 0.18 {}
T {Dummy unit} 1300 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -200 0 0 {name=MDCOL W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 -230 0 1 {name=l33 lab=BD}
C {lab_pin.sym} 1320 -200 0 0 {name=l34 lab=BOT_G}
C {lab_pin.sym} 1360 -170 0 1 {name=l35 lab=COL}
C {lab_pin.sym} 1360 -200 0 1 {name=l36 lab=VSS}
T {minimum, like capacitor 0} 1420 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 80 0 0 {name=MDREFN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 50 0 1 {name=l37 lab=BD}
C {lab_pin.sym} 1320 80 0 0 {name=l38 lab=GDN}
C {lab_pin.sym} 1360 110 0 1 {name=l39 lab=VREFN}
C {lab_pin.sym} 1360 80 0 1 {name=l40 lab=VSS}
T {minimum; the dummy never goes to VREFP} 1420 70 0 0 0.18 0.18 {}
T {Decode, one a capacitor} 0 220 0 0 0.3 0.3 {}
T {Each instance below is a vector over capacitors 7 to 0. The cross-coupled NOR3 pair keeps the VREFP
and VREFN switches from conducting together, and BOT_LATE_G opens both. Gate devices are near minimum
size, because a switch gate is a few fF. The series PMOS are three times the NMOS width. Every PMOS is
L 0.2 u, because at 0.15 u the kit PMOS leaks about 50 nA/u at ff_hot and 85 C.} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 420 0 0 {name=MINVP[7:0] W=0.84 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 390 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 20 420 0 0 {name=l42 lab=D7,D6,D5,D4,D3,D2,D1,D0}
C {lab_pin.sym} 60 450 0 1 {name=l43 lab=D7B,D6B,D5B,D4B,D3B,D2B,D1B,D0B}
C {lab_pin.sym} 60 420 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 540 0 0 {name=MINVN[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 510 0 1 {name=l45 lab=D7B,D6B,D5B,D4B,D3B,D2B,D1B,D0B}
C {lab_pin.sym} 20 540 0 0 {name=l46 lab=D7,D6,D5,D4,D3,D2,D1,D0}
C {lab_pin.sym} 60 570 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 60 540 0 1 {name=l48 lab=VSS}
T {inverter, PMOS twice the NMOS} -20 600 0 0 0.18 0.18 {}
T {G7P to G0P: D and not BOT_LATE_G and not G7N to G0N} 400 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 420 0 0 {name=MPP1[7:0] W=1.26 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 390 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 420 420 0 0 {name=l50 lab=D7B,D6B,D5B,D4B,D3B,D2B,D1B,D0B}
C {lab_pin.sym} 460 450 0 1 {name=l51 lab=N7P_1,N6P_1,N5P_1,N4P_1,N3P_1,N2P_1,N1P_1,N0P_1}
C {lab_pin.sym} 460 420 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 520 0 0 {name=MPP2[7:0] W=1.26 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 490 0 1 {name=l53 lab=N7P_1,N6P_1,N5P_1,N4P_1,N3P_1,N2P_1,N1P_1,N0P_1}
C {lab_pin.sym} 420 520 0 0 {name=l54 lab=BOT_LATE_G}
C {lab_pin.sym} 460 550 0 1 {name=l55 lab=N7P_2,N6P_2,N5P_2,N4P_2,N3P_2,N2P_2,N1P_2,N0P_2}
C {lab_pin.sym} 460 520 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 620 0 0 {name=MPP3[7:0] W=1.26 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 590 0 1 {name=l57 lab=N7P_2,N6P_2,N5P_2,N4P_2,N3P_2,N2P_2,N1P_2,N0P_2}
C {lab_pin.sym} 420 620 0 0 {name=l58 lab=G7N,G6N,G5N,G4N,G3N,G2N,G1N,G0N}
C {lab_pin.sym} 460 650 0 1 {name=l59 lab=G7P,G6P,G5P,G4P,G3P,G2P,G1P,G0P}
C {lab_pin.sym} 460 620 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=MPN1[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l61 lab=G7P,G6P,G5P,G4P,G3P,G2P,G1P,G0P}
C {lab_pin.sym} 780 420 0 0 {name=l62 lab=D7B,D6B,D5B,D4B,D3B,D2B,D1B,D0B}
C {lab_pin.sym} 820 450 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 820 420 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MPN2[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l65 lab=G7P,G6P,G5P,G4P,G3P,G2P,G1P,G0P}
C {lab_pin.sym} 780 520 0 0 {name=l66 lab=BOT_LATE_G}
C {lab_pin.sym} 820 550 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 820 520 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 620 0 0 {name=MPN3[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l69 lab=G7P,G6P,G5P,G4P,G3P,G2P,G1P,G0P}
C {lab_pin.sym} 780 620 0 0 {name=l70 lab=G7N,G6N,G5N,G4N,G3N,G2N,G1N,G0N}
C {lab_pin.sym} 820 650 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 820 620 0 1 {name=l72 lab=VSS}
T {G7N to G0N: not D and not BOT_LATE_G and not G7P to G0P} 400 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 780 0 0 {name=MNP1[7:0] W=1.26 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 750 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 420 780 0 0 {name=l74 lab=D7,D6,D5,D4,D3,D2,D1,D0}
C {lab_pin.sym} 460 810 0 1 {name=l75 lab=N7N_1,N6N_1,N5N_1,N4N_1,N3N_1,N2N_1,N1N_1,N0N_1}
C {lab_pin.sym} 460 780 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 880 0 0 {name=MNP2[7:0] W=1.26 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 850 0 1 {name=l77 lab=N7N_1,N6N_1,N5N_1,N4N_1,N3N_1,N2N_1,N1N_1,N0N_1}
C {lab_pin.sym} 420 880 0 0 {name=l78 lab=BOT_LATE_G}
C {lab_pin.sym} 460 910 0 1 {name=l79 lab=N7N_2,N6N_2,N5N_2,N4N_2,N3N_2,N2N_2,N1N_2,N0N_2}
C {lab_pin.sym} 460 880 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 980 0 0 {name=MNP3[7:0] W=1.26 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 950 0 1 {name=l81 lab=N7N_2,N6N_2,N5N_2,N4N_2,N3N_2,N2N_2,N1N_2,N0N_2}
C {lab_pin.sym} 420 980 0 0 {name=l82 lab=G7P,G6P,G5P,G4P,G3P,G2P,G1P,G0P}
C {lab_pin.sym} 460 1010 0 1 {name=l83 lab=G7N,G6N,G5N,G4N,G3N,G2N,G1N,G0N}
C {lab_pin.sym} 460 980 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=MNN1[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l85 lab=G7N,G6N,G5N,G4N,G3N,G2N,G1N,G0N}
C {lab_pin.sym} 780 780 0 0 {name=l86 lab=D7,D6,D5,D4,D3,D2,D1,D0}
C {lab_pin.sym} 820 810 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 820 780 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 880 0 0 {name=MNN2[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 850 0 1 {name=l89 lab=G7N,G6N,G5N,G4N,G3N,G2N,G1N,G0N}
C {lab_pin.sym} 780 880 0 0 {name=l90 lab=BOT_LATE_G}
C {lab_pin.sym} 820 910 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 820 880 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 980 0 0 {name=MNN3[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 950 0 1 {name=l93 lab=G7N,G6N,G5N,G4N,G3N,G2N,G1N,G0N}
C {lab_pin.sym} 780 980 0 0 {name=l94 lab=G7P,G6P,G5P,G4P,G3P,G2P,G1P,G0P}
C {lab_pin.sym} 820 1010 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 820 980 0 1 {name=l96 lab=VSS}
T {Dummy reference gate} 1300 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 420 0 0 {name=MDINVP W=0.84 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 390 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1320 420 0 0 {name=l98 lab=BOT_LATE_G}
C {lab_pin.sym} 1360 450 0 1 {name=l99 lab=GDN}
C {lab_pin.sym} 1360 420 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 540 0 0 {name=MDINVN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 510 0 1 {name=l101 lab=GDN}
C {lab_pin.sym} 1320 540 0 0 {name=l102 lab=BOT_LATE_G}
C {lab_pin.sym} 1360 570 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1360 540 0 1 {name=l104 lab=VSS}
T {inverter as in the decode} 1280 600 0 0 0.18 0.18 {}
T {Units} 0 1120 0 0 0.3 0.3 {}
T {1.3 x 1.3 u kit MIM, 4.2 fF at tt (3.3 to 5.3 fF over the cap corners), 1.1 pF an array} 0 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1260 0 0 {name=C7[127:0] model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 1230 0 1 {name=l105 lab=TOP}
C {lab_pin.sym} 40 1290 0 1 {name=l106 lab=B7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1260 0 0 {name=C6[63:0] model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1230 0 1 {name=l107 lab=TOP}
C {lab_pin.sym} 200 1290 0 1 {name=l108 lab=B6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1260 0 0 {name=C5[31:0] model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 1230 0 1 {name=l109 lab=TOP}
C {lab_pin.sym} 360 1290 0 1 {name=l110 lab=B5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1260 0 0 {name=C4[15:0] model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1230 0 1 {name=l111 lab=TOP}
C {lab_pin.sym} 520 1290 0 1 {name=l112 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1260 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 1230 0 1 {name=l113 lab=TOP}
C {lab_pin.sym} 680 1290 0 1 {name=l114 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1260 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1230 0 1 {name=l115 lab=TOP}
C {lab_pin.sym} 840 1290 0 1 {name=l116 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1260 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1230 0 1 {name=l117 lab=TOP}
C {lab_pin.sym} 1000 1290 0 1 {name=l118 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1260 0 0 {name=C0 model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 1230 0 1 {name=l119 lab=TOP}
C {lab_pin.sym} 1160 1290 0 1 {name=l120 lab=B0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1260 0 0 {name=CD model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 1 {name=l121 lab=TOP}
C {lab_pin.sym} 1320 1290 0 1 {name=l122 lab=BD}
