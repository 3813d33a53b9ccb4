.subckt shaper inp out drive sense vdd vss ibias
xmb2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2
xmt tail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=2 nf=24
xml drive pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=40
xmbi bloop bpgate vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=2 nf=18
xmbf bloop bgate base base sky130_fd_pr__nfet_01v8_lvt w=72 l=2 nf=8
xmbs base bshunt vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2
xmbl bref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4
xm1 mirror sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40
xm2 x plus tail vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40
xm3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1
xm4 x mirror vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1
xm5 drive x vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20
.ends
