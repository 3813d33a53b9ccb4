.subckt shaper inp out vdd vss ibias

* BIAS
* Long NMOS mirrors keep their 1/f noise off pgate, which also feeds the baseline leg.
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; 10 uA
xmb1 pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt tail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32       ; 80 uA
xml out pgate vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=2 nf=24 ad=13.92 as=13.92 pd=102.96 ps=102.96   ; 240 uA

* BASELINE
* The CR returns its signal current to base, so base must be stiff in band. A large capacitor on
* a low-impedance diode does that with the filter still near 100 kHz, so the charge an overload
* leaves on base decays in about 1.5 us. The diode's large area keeps its 1/f noise low.
xmbl bref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16      ; 30 uA
xmbd bref bref vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16      ; about 0.8 V, 5 kohm
xrb bref base vss sky130_fd_pr__res_high_po w=1 l=2                                                 ; 1 kohm
xcb vss base vss vss sky130_fd_pr__nfet_01v8 w=1400 l=20 nf=140 ad=203 as=203 pd=1440.6 ps=1440.6   ; about 250 pF

* NETWORK
* The CR and the Sallen-Key form one network, so the CR is not loaded, and follower B is part of
* xr1. xc2 is large for its kT/C noise. xr1 is kept high and xr2 low, because the edge current
* through xr1 lands on xc1 and must be sunk by the amplifier.
xc0 inp hp sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3                                                 ; 3.75 pF
xr1 hp mid vss sky130_fd_pr__res_high_po w=1 l=34.3                                                 ; 11.5 kohm
xrcr mid base vss sky130_fd_pr__res_high_po w=1 l=20.2                                              ; 6.9 kohm
xc1a mid out sky130_fd_pr__cap_mim_m3_1 w=51.8 l=51.8                                               ; 2 x 5.4 pF
xc1b mid out sky130_fd_pr__cap_mim_m3_1 w=51.8 l=51.8
xr2 mid plus vss sky130_fd_pr__res_high_po w=1 l=8.7                                                ; 3.2 kohm
xc2 plus vss sky130_fd_pr__cap_mim_m3_1 w=46.1 l=46.1                                               ; 4.25 pF

* AMPLIFIER
* Two stages, so that the closed loop holds out against the current through xc1 at the signal
* frequencies. A single stage would need about 17 mS at these impedances.
xm1 mirror fb tail vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=58 pd=411.6 ps=411.6   ; 0.7 mS at 40 uA
xm2 x plus tail vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=58 pd=411.6 ps=411.6
xm3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; gm a third of xm1
xm4 x mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5 out x vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=29 pd=205.8 ps=205.8          ; 4.4 mS
xrz x zc vss sky130_fd_pr__res_high_po w=1 l=2                                                      ; 1 kohm, left-half-plane zero
xcc zc out sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                                 ; 2 pF
* The output capacitor limits the second stage's noise bandwidth. More of it costs phase margin.
xco out vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                                ; 2 pF
* The feedback reaches the gate through xrfb so that a testbench can open the loop at net fb.
xrfb out fb vss sky130_fd_pr__res_high_po w=10 l=0.5                                                ; 58 ohm
.ends
