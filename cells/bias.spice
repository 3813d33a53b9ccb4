.subckt bias vdd vss ipre ishp idac range pd

* CORE
* The branch current settles where I R is about 1.3 Ut ln 8, so it goes as T/R
* (2.7 uA at tt, 0.7 times that at ss_cold and 1.4 times at ff_hot).
* The core's 1/f noise is a relative noise of every output current, and ishp carries it to the
* shaper's baseline, which reaches out unshaped. So the devices are large (about 4,800 um2 of gate
* in all) at the W/L that sets the operating point.
xn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=112 l=4 nf=4 ad=16.24 as=16.24 pd=113.16 ps=113.16 $ weak inversion at 2.7 uA, large for 1/f
xn2a pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=112 l=4 nf=4 ad=16.24 as=16.24 pd=113.16 ps=113.16 $ K = 8 copies of xn1
xn2b pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=112 l=4 nf=4 ad=16.24 as=16.24 pd=113.16 ps=113.16
xn2c pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=112 l=4 nf=4 ad=16.24 as=16.24 pd=113.16 ps=113.16
xn2d pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=112 l=4 nf=4 ad=16.24 as=16.24 pd=113.16 ps=113.16
xn2e pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=112 l=4 nf=4 ad=16.24 as=16.24 pd=113.16 ps=113.16
xn2f pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=112 l=4 nf=4 ad=16.24 as=16.24 pd=113.16 ps=113.16
xn2g pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=112 l=4 nf=4 ad=16.24 as=16.24 pd=113.16 ps=113.16
xn2h pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=112 l=4 nf=4 ad=16.24 as=16.24 pd=113.16 ps=113.16
xr degen vss vss sky130_fd_pr__res_high_po w=1 l=78 $ about 26 kohm, trims ipre to 10 uA
xp1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=16 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ long L for supply rejection and 1/f
xp2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=16 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16

* START-UP
* The pull-up stack is the only static current once the core runs (about 180 nA at tt).
* While ngate is low it lets kick rise, and xkick pulls pgate down until xsense takes kick back near vss.
* Its gates sit on pd, so power-down stops it, and xkickoff holds kick low so that xkick cannot fight xpoff.
xpull1 vdd pd pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2 pull1 pd pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull3 pull2 pd kick vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* xsense has xn1's length, so it sinks half the core's current at every corner. The pull-up is
* strongest at ff, 1.95 V, -40 C, where the core runs lowest.
xsense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=56 l=4 nf=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ sinks 1.3 uA at tt, seven times the pull-up
xkick pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickoff kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER-DOWN
* Both core gates go to their off rails, which also turns off every output copy on pgate.
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for leakage
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnoff ngate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoff pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUTS
* xpre and xshp have xp2's 6 um fingers, so their ratio to the core holds over the corners, and
* their length sets the current. Copies as long as xp2 would triple the gate on pgate and slow
* the settling of pre after power-up by about 3 us.
xpre ipre pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=8.48 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ 10 uA, flat from 0.3 to 0.8 V
xshp ishp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=8.46 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ 10 uA
* The 720 nA of idac feeds the sixteen reference units of trimdac, which sets Ilsb = 45 nA.
* Trim this width, not xr, to move the DAC step.
xdac idac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=7.49 l=18 ad=2.172 as=2.172 pd=15.56 ps=15.56
* The low range divides the feedback resistance by about 4.1, so xdacl adds 3.1 times the current
* of xdac to keep the DAC step at 4.5 mV. It is short, because long copies (420 um2) sat in triode
* at vdd in the high range and dumped their channel charge into pgate when the low range came in.
xdacl idacl pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4.51 l=4 ad=1.308 as=1.308 pd=9.6 ps=9.6
xdacs idac range idacl vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
