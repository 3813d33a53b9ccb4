.subckt shaper inp out drive sense vdd vss ibias pd

* BIAS
* Long NMOS mirrors keep their 1/f noise off pgate, which also sets the baseline's currents. Each
* is a stack of two 20/20 devices, which acts as one 20/40 device, because the models bin no
* longer L. The PMOS mirror runs at 1.25 uA per square so that the tail keeps its saturation at
* ss, 1.7 V, -40 C with low resistors, where the bias currents run high. xmb2 is three times as
* long as its copies for its 1/f noise, so the copies are about 15 % narrower for their currents.
xmb0a ibias ibias stack0 vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; 10 uA
xmb0b stack0 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb1a pgate ibias stack1 vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb1b stack1 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=6 nf=12 ad=6.96 as=6.96 pd=51.48 ps=51.48
xmt tail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=162.6 l=2 nf=48 ad=23.58 as=23.58 pd=176.5 ps=176.5 ; 120 uA
xml drive pgate vdd vdd sky130_fd_pr__pfet_01v8 w=271.2 l=2 nf=80 ad=39.32 as=39.32 pd=294.4 ps=294.4     ; 200 uA

* BASELINE
* A flipped follower drives base. xmbf holds base one Vgs below bgate and xmbs takes up the CR's
* current, so base stays within 8 mV while it sources 21 uA or sinks 15 uA after an overload.
* The level shift keeps xmbf saturated while xmbs swings. xmbf and its replica xmbr sit in
* isolated p-wells (deep n-well) tied to their sources, because with the body effect bref would
* leave xmbl no headroom at ss_cold.
xmbi bloop bpgate vdd vdd sky130_fd_pr__pfet_01v8 w=60.98 l=2 nf=18 ad=8.842 as=8.842 pd=66.2 ps=66.2    ; 45 uA
xmbf bloop bgate base base sky130_fd_pr__nfet_01v8_lvt w=72 l=2 nf=8 ad=10.44 as=10.44 pd=74.32 ps=74.32  ; wide for gm, long for its 1/f noise
xmbs base bshunt vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbs bloop bshunt vss sky130_fd_pr__res_high_po w=0.35 l=190                                           ; 190 kohm, 0.42 V shift at tt
xcbs bloop bshunt sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                           ; 1 pF, shift flat in band
xmbk bshunt ibias vss vss sky130_fd_pr__nfet_01v8 w=2.39 l=20 nf=1 ad=0.6931 as=0.6931 pd=5.36 ps=5.36        ; 2.5 uA
xcbc bloop vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                              ; 2 pF, dominant pole
* xmbi's gate is filtered towards vdd, because its current reaches base through xmbf's 1/gm
* and pgate follows vdd only to within about 5 % at 1 MHz.
xrbp pgate bpgate vss sky130_fd_pr__res_high_po w=0.35 l=200                                           ; 200 kohm
xcbp vdd bpgate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=20 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32        ; about 13 pF, 1600 um2

* REFERENCE
* base follows the xmbd pair, near 0.8 V and a little higher when hot, which keeps the amplifier's tail
* saturated at ss_cold and its pair at ff_hot. xmbr runs at xmbf's current density, so the
* follower's Vgs cancels. The filter corner is near 60 kHz, below the band, and sets the
* baseline's settling after power-up. The xmbd pair keeps the W/L and current of one 7/16
* device, so base moves by less than 5 mV with the larger gate.
xmbl bref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=69.14 l=16 nf=8 ad=10.03 as=10.03 pd=71.46 ps=71.46     ; 5 uA, long for its 1/f noise
xmbr bref bref bdiode bdiode sky130_fd_pr__nfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; a ninth of xmbf's W/L, long for 1/f
xmbda bdiode bdiode bstack vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 nf=1 ad=5.075 as=5.075 pd=35.58 ps=35.58 ; as one 17.5/40 for 1/f, W/L of 7/16
xmbdb bstack bdiode vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=20 nf=1 ad=5.075 as=5.075 pd=35.58 ps=35.58
xrbf bref bgate vss sky130_fd_pr__res_high_po w=0.35 l=100                                             ; 100 kohm
xcbf vss bgate vss vss sky130_fd_pr__nfet_01v8 w=170 l=20 nf=10 ad=24.65 as=24.65 pd=172.9 ps=172.9    ; about 26 pF, 3400 um2 for its kT/C

* NETWORK
* The CR and the Sallen-Key form one network, so the CR is not loaded, and follower B is part of
* xr1. xc2 is large for its kT/C noise. xr1 is kept high and xr2 low, because the edge current
* through xr1 lands on xc1 and must be sunk by the amplifier.
xc0 inp hp sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3                                                 ; 3.75 pF
xr1 hp mid vss sky130_fd_pr__res_high_po w=1 l=29.54                                                ; 10.0 kohm
xrcr mid base vss sky130_fd_pr__res_high_po w=1 l=18.77                                             ; 6.4 kohm, CR time constant kept with a stiff base
xc1a mid sense sky130_fd_pr__cap_mim_m3_1 w=51.8 l=51.8                                               ; 2 x 5.4 pF
xc1b mid sense sky130_fd_pr__cap_mim_m3_1 w=51.8 l=51.8
xr2 mid plus vss sky130_fd_pr__res_high_po w=1 l=7.42                                               ; 2.8 kohm
xc2 plus vss sky130_fd_pr__cap_mim_m3_1 w=46.1 l=46.1                                               ; 4.25 pF

* AMPLIFIER
* drive is the amplifier's output and sense the network's side of it, which feeds back to both
* gates. The channel ties the two, so that a testbench can open the loop between them.
* Two stages, so that the closed loop holds out against the current through xc1 at the signal
* frequencies. A single stage would need about 17 mS at these impedances.
xm1 mirror sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=58 pd=411.6 ps=411.6   ; 60 uA
xm2 x plus tail vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=58 pd=411.6 ps=411.6
xm3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=6 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58   ; long, for a low gm and its 1/f noise
xm4 x mirror vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=6 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
xm5 drive x vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=29 pd=205.8 ps=205.8
xrz x zc vss sky130_fd_pr__res_high_po w=1 l=4.5                                                    ; 1.8 kohm, left-half-plane zero
xcc zc drive sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                                 ; 2 pF

* OUTPUT FILTER
* The RC sits outside the loop and cuts the amplifier's noise above the shaper's band. A capacitor
* on drive would do the same only at the cost of phase margin. The RC's own noise is the kT/C of
* out, so the capacitor is large and the resistor low for the same 6 ns.
xro sense out vss sky130_fd_pr__res_high_po w=2.5 l=2                                                 ; 0.4 kohm, peak within 70 ns with passives high at ff, 105 C
xcfa out vss sky130_fd_pr__cap_mim_m3_1 w=49.25 l=49.25                                             ; 2 x 4.9 pF, 2 pF more outside
xcfb out vss sky130_fd_pr__cap_mim_m3_1 w=49.25 l=49.25

* POWER-DOWN
* pd takes every mirror gate and filter node to its off rail, so nothing conducts even if ibias
* is left floating near a threshold. The switches are off while pd is low.
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdi ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdm mirror pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdx x pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdg bgate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpds bshunt pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdu pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdv bpgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
