.subckt comparator inp inn clk outp vdd vss pd

* CLOCK
xci0 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xci1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Clock of the kickback copies. It rises at once, as the reset empties the pair's channel at once,
* and falls with a weak pull-down, as the pair's channel forms over a few ns while its drains rise.
xki0 kclk clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xki1 kclk clk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT FILTERS
* The tail and drain steps kick charge into each gate. Equal local RC filters take it in common
* mode, so an unequal source impedance (follower A on inp, the tester on inn) does not turn it
* into a differential error. They settle in 25 ns.
xrfp inp gp vss sky130_fd_pr__res_high_po w=1 l=15                                                   ; 5 kohm
xcfp gp vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45                                                     ; 4 pF
xrfn inn gn vss sky130_fd_pr__res_high_po w=1 l=15
xcfn gn vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* INPUT PAIR
* Standard-threshold devices match twice as well as low-threshold ones for the same area. At ss_cold
* they resolve only up to about 0.66 V common mode, so searches must run at 27 C.
xmt tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1 d1 gp tail vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 64 um2, 0.73 mV each
xm2 d2 gn tail vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* KICKBACK CANCELLATION
* A copy of each input device with source and drain on kclk holds a channel while the pair has
* none and loses it as the pair's forms, so the gate charge of gp and gn stays nearly constant.
xk1 kclk gp kclk vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xk2 kclk gn kclk vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* REGENERATION
xm3 x1 x2 d1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 um2, referred to the input through the pair's gain
xm4 x2 x1 d2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5 x1 x2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET WHILE CLK IS LOW
xr1 x1 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 x2 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 d1 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 d2 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH BUFFERS
* Equal inverters load x1 and x2 the same whatever the latch holds. The weak pull-down puts their
* threshold near 1 V, above the common-mode rise of x1 and x2 before they split.
xb1n xb1 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1p xb1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n xb2 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2p xb2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SR LATCH
* x2 rises when inp is above inn, pulls xb2 low and sets q. Both buffers are high in reset, so
* the latch holds.
xs0 q xb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 q xb2 ns1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 ns1 qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 qb xb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6 qb xb1 ns2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7 ns2 q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
* A NOR of qb and pd, so outp is held low in power-down whatever the latch holds.
xo0 outp qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1 outp qb nor vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the width, in series
xo2 outp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo3 nor pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
