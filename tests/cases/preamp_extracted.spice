* preamp, written in the form of a Magic extraction: fingers in both orientations
.subckt preamp in fb pre preb vbif vbpf vbpc rc1 rc2 vsink vdd vss
X0 y vbpc hg vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 hg vbpc y vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 vss in d1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
X3 d1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
X5 d1 vbif sinj vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X6 d2 rc1 d1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X7 hg rc2 d2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X8 y vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1
X9 vdd hg pre vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X10 pre vsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
X11 vdd hg preb vss
+ sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X12 preb vsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
X13 hg vss sky130_fd_pr__cap_mim_m3_1 l=11.8 w=11.8
Cw1 hg vss 2e-14
.ends
