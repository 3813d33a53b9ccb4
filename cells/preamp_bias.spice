.subckt preamp_bias ibias vbif vbpf vbpc rc1 rc2 vsink vdd vss pd

* MIRRORS
xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16       ; 10 uA reference
xmnl vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16       ; load leg
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16            ; load diode, 1/20 of xmp4
xr3 vbp vbpc vss sky130_fd_pr__res_high_po w=1 l=54                                                  ; 18 kohm, splits 0.35 V between xmp4 and xmp5
xmni vbi ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16        ; injector leg
xmpi vbi vbi si vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            ; injector diode, 1/70 of xminj
xrsi vdd si vss sky130_fd_pr__res_high_po w=0.35 l=37                                                ; 70 times xrsinj

* CASCODE GATES
xmpc1 rc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xr1 rc1 c1 vss sky130_fd_pr__res_high_po w=1 l=76                                                    ; 25 kohm sets Vds of xm1
xmb1 c1 c1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; replica of xmc1 density
xmpc2 rc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xr2 rc2 c2 vss sky130_fd_pr__res_high_po w=1 l=153                                                   ; 50 kohm
xmb2 c2 c2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* FILTERS
* Every gate that sets a current into hg, pre or preb is an RC-filtered copy. Without it the mirror
* nodes close a positive loop from pre through the sinks' Cgd back to the load current, which put a
* right-half-plane pole near 6 MHz into the amplifier, and the reference noise reaches the shaper.
* The corners near 100 kHz sit below the shaper's band.
xrfl vbp vbpf vss sky130_fd_pr__res_high_po w=0.35 l=107                                             ; 100 kohm, 2 us with xdcl
xdcl vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=20 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96  ; about 20 pF
xrfi vbi vbif vss sky130_fd_pr__res_high_po w=0.35 l=320                                             ; 300 kohm
xdci vdd vbif vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=10 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
xrfs ibias vsink vss sky130_fd_pr__res_high_po w=0.35 l=320
xdcs vss vsink vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
xdcp vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=20 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48    ; cascode gates, about 10 pF each
xdc1 vss rc1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=20 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
xdc2 vss rc2 vss vss sky130_fd_pr__nfet_01v8 w=60 l=20 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48

* POWER-DOWN
* Every mirror gate and filter node goes to its off rail. Left alone, vbif would float near the
* injector's threshold, and a 280/1 low-threshold device leaks microamperes there.
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; long L for leakage
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffb ibias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffs vsink pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffc1 rc1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffc2 rc2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffl vbpf pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffpc vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffi vbi pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffif vbif pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
