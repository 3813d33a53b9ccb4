.subckt preamp in fb pre preb vbif vbpf vbpc rc1 rc2 vsink vdd vss range

* INPUT STAGE
xm1 d1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=30 ad=87 as=87 pd=1217.4 ps=1217.4     ; 0.8 mA, gm 15 mS, WL 300 um2 for 1/f
* Most of the input current is injected at d1, so the cascodes and the load carry 0.2 mA and hg
* sees a high impedance. The degenerated injector adds about a tenth of the noise power of xm1.
xminj d1 vbif sinj vdd sky130_fd_pr__pfet_01v8_lvt w=230 l=1 nf=23 ad=33.35 as=33.35 pd=466.67 ps=466.67 ; 0.55 mA
xrsinj vdd sinj vss sky130_fd_pr__res_high_po w=4.11 l=7.5                                            ; 690 ohm, 0.38 V
* Five of the 28 fingers are switched off in the low range, which pays for the second sink there.
* Their switch sits at the supply end, where its noise and resistance are degenerated.
xminjl d1 vbif sinjl vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=7.25 as=7.25 pd=101.45 ps=101.45 ; 0.12 mA, high range only
xrsinjl topl sinjl vss sky130_fd_pr__res_high_po w=0.96 l=7.5                                         ; 2.9 kohm
xminjs topl range vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=21.16 ps=21.16 ; 0.3 kohm on
xmc1 d2 rc1 d1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=5 ad=7.25 as=7.25 pd=102.9 ps=102.9
xmc2 hg rc2 d2 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=5 ad=7.25 as=7.25 pd=102.9 ps=102.9

* LOAD
xmp4 y vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=34.8 pd=493.92 ps=493.92       ; 0.2 mA
xmp5 hg vbpc y vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=29 pd=411.6 ps=411.6      ; low-voltage cascode, 0.3 V for both at ss_cold

* FOLLOWERS
xma vdd hg pre vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=11.6 pd=164.64 ps=164.64      ; loop follower
xmsa pre vsink vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=11.6 as=11.6 pd=171.6 ps=171.6      ; 100 uA
xmsl pre vsink sl vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=11.6 as=11.6 pd=165.8 ps=165.8      ; low range, four times the charge through Cf and Cf2
xmsls sl range vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32     ; wide, keeps the sink's headroom
xmb vdd hg preb vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=11.6 pd=164.64 ps=164.64     ; shaper follower
xmsb preb vsink vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=11.6 as=11.6 pd=171.6 ps=171.6     ; 100 uA, above the 44 uA of a full-scale CR step

* COMPENSATION
xcc hg vss sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8                                                  ; 0.28 pF, and about 60 fF of extracted wiring at hg
xcc2 hg ccl sky130_fd_pr__cap_mim_m3_1 w=28 l=28                                                    ; 1.6 pF, crossover of the high range
xmccs ccl range vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=21.16 ps=21.16
* A floating plate would keep the charge of a power-down or an overload and dump it into hg at
* the next change of range, so a long device on the sinks' gate drains it (about 0.1 uA from 0.8 V,
* 10 mV left after 7 to 18 us).
xmccl ccl vsink vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.1595 as=0.1595 pd=1.68 ps=1.68           ; small gate area, little load on hg in the high range

* FEEDBACK
xrf fb in vss sky130_fd_pr__res_high_po w=1 l=307                                                    ; Rf 100 kohm
xcf fb in sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                       ; Cf 0.2 pF, Rf Cf = 20 ns

* LOW RANGE
* The switch sits on the fb side, where the impedance is low. Off, the branch hangs on in.
xmfs fb range fl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32       ; under 100 ohm at pre
* Rf2 sits about 4 % under Rf/3 and Cf2 as much over 3 Cf, because the high range loses more of
* its charge to Cd through the loop's finite gain. The ratio of the ranges' gains then stays near 4
* from Cd 10 to 30 pF.
xrf2 fl in vss sky130_fd_pr__res_high_po w=1 l=98                                                   ; Rf2 32.2 kohm
xcf2a fl in sky130_fd_pr__cap_mim_m3_1 w=10.22 l=10.22                                               ; Cf2 0.65 pF in three units, Rf2 Cf2 = 20 ns
xcf2b fl in sky130_fd_pr__cap_mim_m3_1 w=10.22 l=10.22
xcf2c fl in sky130_fd_pr__cap_mim_m3_1 w=10.22 l=10.22
.ends
