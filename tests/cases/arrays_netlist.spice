* Two small arrays, a switch cell and a channel, for the netlist readers
.subckt nerca_hold TOP COL VREFP VREFN BOT_G BOT_LATE_G VDD VSS
XC7[1] TOP B7 sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3 MF=1 m=1
XC7[0] TOP B7 sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3 MF=1 m=1
XC6 TOP B6 sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3 MF=1 m=1
XC5 B5 TOP sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3 MF=1 m=1
XC4 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=1.3
+ L=1.3 MF=1 m=1
XC3 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3 MF=1 m=1
XC2 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3 MF=1 m=1
XC1 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3 MF=1 m=1
XC0 TOP B0 sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3 MF=1 m=1
XCD TOP BD sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3 MF=1 m=1
CWTOP TOP VSS 15f m=1
.ends nerca_hold

.subckt nerca_comp INP INN CLK OUT VDD VSS
Cw0 CLK INN 0.5f
Cw1 CLK INP 2e-15
Cw2 INN INP 1f
Cw3 INP VSS 3f
.ends nerca_comp

.subckt nerca_channel TOPP TOPN CLK OUT VDD VSS
xcdacp topp col vrefp vrefn bot_g bot_late_g VDD VSS nerca_hold
xcomp topp topn CLK OUT VDD VSS nerca_comp
.ends nerca_channel
