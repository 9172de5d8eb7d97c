v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Held capacitor array} 0 -900 0 0 0.4 0.4 {}
T {The signal side of the channel. Units and bottom-plate switches are those of nerca_cdac, so that both arrays load
the column and the top plate alike, but there is no search decode. After sampling, capacitor 3 goes to VREFP for the
8-code pedestal and every other capacitor to VREFN. Reference switches that never close are kept for their junctions.} 0 -850 0 0 0.2 0.2 {}
C {iopin.sym} -600 -760 0 1 {name=p1 lab=TOP}
C {iopin.sym} -600 -730 0 1 {name=p2 lab=COL}
C {iopin.sym} -600 -700 0 1 {name=p3 lab=VREFP}
C {iopin.sym} -600 -670 0 1 {name=p4 lab=VREFN}
C {ipin.sym} -600 -640 0 0 {name=p5 lab=BOT_G}
C {ipin.sym} -600 -610 0 0 {name=p6 lab=BOT_LATE_G}
C {iopin.sym} -600 -580 0 1 {name=p7 lab=VDD}
C {iopin.sym} -600 -550 0 1 {name=p8 lab=VSS}
T {Bottom-plate switches} 0 -460 0 0 0.3 0.3 {}
T {Sizes as in nerca_cdac. COL switches are L 0.35 u for 0.24 V of overdrive with COL at 0.65 V at ss_cold.} 0 -420 0 0 0.2 0.2 {}
T {Capacitor 7, 128 units} 0 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -200 0 0 {name=M7COL W=1.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=l9 lab=B7}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=BOT_G}
C {lab_pin.sym} 60 -170 0 1 {name=l11 lab=COL}
C {lab_pin.sym} 60 -200 0 1 {name=l12 lab=VSS}
T {W 1.6 u: 2 ns with 128 units at ss_cold} 120 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -60 0 0 {name=M7REFP W=1.28 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -90 0 1 {name=l13 lab=B7}
C {lab_pin.sym} 20 -60 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 60 -30 0 1 {name=l15 lab=VREFP}
C {lab_pin.sym} 60 -60 0 1 {name=l16 lab=VSS}
T {W 1.28 u, off} 120 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 80 0 0 {name=M7REFN W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 50 0 1 {name=l17 lab=B7}
C {lab_pin.sym} 20 80 0 0 {name=l18 lab=REF_G}
C {lab_pin.sym} 60 110 0 1 {name=l19 lab=VREFN}
C {lab_pin.sym} 60 80 0 1 {name=l20 lab=VSS}
T {W 0.64 u, as in nerca_cdac} 120 70 0 0 0.18 0.18 {}
T {Capacitor 6, 64 units} 400 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -200 0 0 {name=M6COL W=0.8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -230 0 1 {name=l21 lab=B6}
C {lab_pin.sym} 420 -200 0 0 {name=l22 lab=BOT_G}
C {lab_pin.sym} 460 -170 0 1 {name=l23 lab=COL}
C {lab_pin.sym} 460 -200 0 1 {name=l24 lab=VSS}
T {W 0.8 u: 2 ns with 64 units} 520 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -60 0 0 {name=M6REFP W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -90 0 1 {name=l25 lab=B6}
C {lab_pin.sym} 420 -60 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 460 -30 0 1 {name=l27 lab=VREFP}
C {lab_pin.sym} 460 -60 0 1 {name=l28 lab=VSS}
T {W 0.64 u, off} 520 -70 0 0 0.18 0.18 {}
T {Capacitors 5 to 0, 32 to 1 units} 800 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -200 0 0 {name=M5COL,M4COL,M3COL,M2COL,M1COL,M0COL W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -230 0 1 {name=l29 lab=B5,B4,B3,B2,B1,B0}
C {lab_pin.sym} 820 -200 0 0 {name=l30 lab=BOT_G}
C {lab_pin.sym} 860 -170 0 1 {name=l31 lab=COL}
C {lab_pin.sym} 860 -200 0 1 {name=l32 lab=VSS}
T {W 0.42 u, minimum} 920 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -60 0 0 {name=M5REFP,M4REFP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -90 0 1 {name=l33 lab=B5,B4}
C {lab_pin.sym} 820 -60 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 860 -30 0 1 {name=l35 lab=VREFP}
C {lab_pin.sym} 860 -60 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -60 0 0 {name=M3REFP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -90 0 1 {name=l37 lab=B3}
C {lab_pin.sym} 1120 -60 0 0 {name=l38 lab=REF_G}
C {lab_pin.sym} 1160 -30 0 1 {name=l39 lab=VREFP}
C {lab_pin.sym} 1160 -60 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -60 0 0 {name=M2REFP,M1REFP,M0REFP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 -90 0 1 {name=l41 lab=B2,B1,B0}
C {lab_pin.sym} 1420 -60 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1460 -30 0 1 {name=l43 lab=VREFP}
C {lab_pin.sym} 1460 -60 0 1 {name=l44 lab=VSS}
T {minimum; only capacitor 3 goes to VREFP} 920 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 80 0 0 {name=M6REFN,M5REFN,M4REFN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 50 0 1 {name=l45 lab=B6,B5,B4}
C {lab_pin.sym} 820 80 0 0 {name=l46 lab=REF_G}
C {lab_pin.sym} 860 110 0 1 {name=l47 lab=VREFN}
C {lab_pin.sym} 860 80 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 80 0 0 {name=M3REFN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 50 0 1 {name=l49 lab=B3}
C {lab_pin.sym} 1120 80 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1160 110 0 1 {name=l51 lab=VREFN}
C {lab_pin.sym} 1160 80 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 80 0 0 {name=M2REFN,M1REFN,M0REFN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 50 0 1 {name=l53 lab=B2,B1,B0}
C {lab_pin.sym} 1420 80 0 0 {name=l54 lab=REF_G}
C {lab_pin.sym} 1460 110 0 1 {name=l55 lab=VREFN}
C {lab_pin.sym} 1460 80 0 1 {name=l56 lab=VSS}
T {minimum, capacitors 6 to 0} 920 130 0 0 0.18 0.18 {}
T {Dummy unit} 1800 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 -200 0 0 {name=MDCOL W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1860 -230 0 1 {name=l57 lab=BD}
C {lab_pin.sym} 1820 -200 0 0 {name=l58 lab=BOT_G}
C {lab_pin.sym} 1860 -170 0 1 {name=l59 lab=COL}
C {lab_pin.sym} 1860 -200 0 1 {name=l60 lab=VSS}
T {minimum, like capacitor 0} 1920 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 80 0 0 {name=MDREFN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1860 50 0 1 {name=l61 lab=BD}
C {lab_pin.sym} 1820 80 0 0 {name=l62 lab=REF_G}
C {lab_pin.sym} 1860 110 0 1 {name=l63 lab=VREFN}
C {lab_pin.sym} 1860 80 0 1 {name=l64 lab=VSS}
T {minimum} 1920 70 0 0 0.18 0.18 {}
T {Reference gate} 0 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 360 0 0 {name=MGP W=0.84 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 330 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 20 360 0 0 {name=l66 lab=BOT_LATE_G}
C {lab_pin.sym} 60 390 0 1 {name=l67 lab=REF_G}
C {lab_pin.sym} 60 360 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 480 0 0 {name=MGN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 450 0 1 {name=l69 lab=REF_G}
C {lab_pin.sym} 20 480 0 0 {name=l70 lab=BOT_LATE_G}
C {lab_pin.sym} 60 510 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 60 480 0 1 {name=l72 lab=VSS}
T {nine switch gates, about 5 fF.
PMOS L 0.2 u: at 0.15 u it leaks
about 50 nA/u at ff_hot and 85 C} 120 350 0 0 0.18 0.18 {}
T {Units} 0 640 0 0 0.3 0.3 {}
T {1.3 x 1.3 u kit MIM, 4.2 fF at tt (3.3 to 5.3 fF over the cap corners), each unit its own instance for its own mismatch draw} 0 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 780 0 0 {name=C7[127:0] model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 750 0 1 {name=l73 lab=TOP}
C {lab_pin.sym} 40 810 0 1 {name=l74 lab=B7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 780 0 0 {name=C6[63:0] model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 750 0 1 {name=l75 lab=TOP}
C {lab_pin.sym} 200 810 0 1 {name=l76 lab=B6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 780 0 0 {name=C5[31:0] model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 750 0 1 {name=l77 lab=TOP}
C {lab_pin.sym} 360 810 0 1 {name=l78 lab=B5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 780 0 0 {name=C4[15:0] model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l79 lab=TOP}
C {lab_pin.sym} 520 810 0 1 {name=l80 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 780 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 750 0 1 {name=l81 lab=TOP}
C {lab_pin.sym} 680 810 0 1 {name=l82 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 780 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 750 0 1 {name=l83 lab=TOP}
C {lab_pin.sym} 840 810 0 1 {name=l84 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 780 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 750 0 1 {name=l85 lab=TOP}
C {lab_pin.sym} 1000 810 0 1 {name=l86 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 780 0 0 {name=C0 model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 750 0 1 {name=l87 lab=TOP}
C {lab_pin.sym} 1160 810 0 1 {name=l88 lab=B0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 780 0 0 {name=CD model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 750 0 1 {name=l89 lab=TOP}
C {lab_pin.sym} 1320 810 0 1 {name=l90 lab=BD}
