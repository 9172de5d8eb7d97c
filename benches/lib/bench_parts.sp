* Bench parts

* reference fed through 100 ohm onto an on-chip MIM decoupling capacitor, about 10 pF
.subckt bench_reference out source vss
rsource source out 100
xdecap1 out vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdecap2 out vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdecap3 out vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdecap4 out vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdecap5 out vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends bench_reference

* photodiode junction, 5 x 5 um n+ in p-well, about 24 fF at 1 V reverse
.subckt bench_photodiode pd vss
xjunction vss pd sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
.ends bench_photodiode

* static follower's current sink, an nfet_01v8 mirror fed from the bench
* L 1 u for output resistance, W 8 u keeps it saturated with the column at 0.15 V
.subckt bench_sink col vss supply ibias=3u
iref supply bias {ibias}
xreference bias bias vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xsink col bias vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
.ends bench_sink
