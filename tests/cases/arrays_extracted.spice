* A small array as Magic extracts it: lower-case bottom plates, a dummy ring on VSS, wiring
.subckt nerca_cdac TOP COL VREFP VREFN BOT_G BOT_LATE_G D7 D6 D5 D4 D3 D2 D1 D0 VDD VSS
X0 TOP b7 sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
X1 b7 TOP sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
X2 TOP b6 sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
X3 TOP b5 sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
X4 TOP b4 sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
X5 TOP b3 sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
X6 TOP b2 sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
X7 TOP b1 sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
X8 TOP b0 sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
X9 TOP bd sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
X10 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
X11 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
X12 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
C0 TOP b7 0.38f
C1 b6 VSS 1.2f
C2 TOP VSS 40.3f
.ends

* The same with one unit whose plates are a bottom plate and ground
.subckt stray TOP COL VSS
X0 TOP b7 sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
X1 b6 VSS sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1.3
.ends
