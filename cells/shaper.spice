.subckt shaper inp out drive sense vdd vss ibias pd

* BIAS
* Long NMOS mirrors keep their 1/f noise off pgate, which also feeds the baseline leg. The PMOS
* mirror runs at 0.625 uA/um so that the tail keeps its saturation at ss, 1.7 V, -40 C with low
* resistors, where the bias currents run high.
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; 10 uA
xmb1 pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmt tail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=2 nf=48 ad=27.84 as=27.84 pd=205.92 ps=205.92 ; 120 uA
xml drive pgate vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=2 nf=80 ad=46.4 as=46.4 pd=343.2 ps=343.2     ; 200 uA

* BASELINE
* The CR returns its signal current to base, so base must be stiff in band. An overload leaves a
* dipole of charge on base, and at 500 pF what is left of it 2 us later is half of that at 250 pF.
* The diode's large area keeps its 1/f noise low.
xmbl bref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=12 ad=6.96 as=6.96 pd=51.48 ps=51.48     ; 30 uA
xmbd bref bref vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16      ; about 0.8 V, 5 kohm
xrb bref base vss sky130_fd_pr__res_high_po w=1 l=2                                                 ; 1 kohm
xcb vss base vss vss sky130_fd_pr__nfet_01v8 w=2800 l=20 nf=280 ad=406 as=406 pd=2881 ps=2881      ; about 500 pF

* NETWORK
* The CR and the Sallen-Key form one network, so the CR is not loaded, and follower B is part of
* xr1. xc2 is large for its kT/C noise. xr1 is kept high and xr2 low, because the edge current
* through xr1 lands on xc1 and must be sunk by the amplifier.
xc0 inp hp sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3                                                 ; 3.75 pF
xr1 hp mid vss sky130_fd_pr__res_high_po w=1 l=30.77                                                ; 10.4 kohm
xrcr mid base vss sky130_fd_pr__res_high_po w=1 l=18.03                                             ; 6.2 kohm
xc1a mid sense sky130_fd_pr__cap_mim_m3_1 w=51.8 l=51.8                                               ; 2 x 5.4 pF
xc1b mid sense sky130_fd_pr__cap_mim_m3_1 w=51.8 l=51.8
xr2 mid plus vss sky130_fd_pr__res_high_po w=1 l=7.73                                               ; 2.9 kohm
xc2 plus vss sky130_fd_pr__cap_mim_m3_1 w=46.1 l=46.1                                               ; 4.25 pF

* AMPLIFIER
* drive is the amplifier's output and sense the network's side of it, which feeds back to both
* gates. The channel ties the two, so that a testbench can open the loop between them.
* Two stages, so that the closed loop holds out against the current through xc1 at the signal
* frequencies. A single stage would need about 17 mS at these impedances.
xm1 mirror sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=58 pd=411.6 ps=411.6   ; 60 uA
xm2 x plus tail vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=58 pd=411.6 ps=411.6
xm3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58   ; long, for a low gm
xm4 x mirror vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm5 drive x vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=29 pd=205.8 ps=205.8
xrz x zc vss sky130_fd_pr__res_high_po w=1 l=4.5                                                    ; 1.8 kohm, left-half-plane zero
xcc zc drive sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                                 ; 2 pF

* OUTPUT FILTER
* The RC sits outside the loop and cuts the amplifier's noise above the shaper's band. A capacitor
* on drive would do the same only at the cost of phase margin.
xro sense out vss sky130_fd_pr__res_high_po w=1 l=2                                                   ; 1 kohm
xcf out vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7                                                ; 4 pF, 2 pF more outside
.ends
