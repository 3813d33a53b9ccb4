comparator input offset from slow ramps over clocked decisions
* inp ramps 0.25 mV a decision through +-6 mV, up and then down, while the comparator is clocked
* as the trim search clocks it (100 ns high every 500 ns). The mean of the two flips is the
* offset. Their difference less one step is the hysteresis, to within a step.
.param common=0.63 span=6m decisions=48 period=500n

* The default reltol lets the inputs drift by more than the ramp step, so tighten it.
.option reltol=1e-4

* SUPPLY
vdd vdd 0 {vdd}
vpd pd 0 0

* INPUTS
* inp sees follower A (about 500 ohm with its wire), inn the tester's 1 kohm.
vcommon common 0 {common}
vramp ramp common pwl(0 {-span} {period} {-span} {period*(decisions + 1)} {span} {period*(decisions + 2)} {span} {period*(2*decisions + 2)} {-span})
rsp ramp inp 500
rsn common inn 1k
cwp inp 0 40f
cwn inn 0 30f

* CLOCK
* Decisions fall half a period into each ramp step, so both ramps meet the same input values.
vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n 100n {period})
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* COMPARATOR
xdut inp inn clk outp vdd 0 pd comparator
cout outp 0 10f

* DECISION READOUT
* outp can glitch while both latch sides rise, so the flips are read through 50 ns.
rsmooth outp decision 50k
csmooth decision 0 1p

.tran 20n {period*(2*decisions + 3)}
.meas tran up_flip find v(ramp) when v(decision)={vdd/2} rise=1 from={period*1.5}
.meas tran down_flip find v(ramp) when v(decision)={vdd/2} fall=1 from={period*(decisions + 2)}
.meas tran offset_mv param='500*(up_flip + down_flip) - 1e3*common'
.meas tran hysteresis_mv param='1e3*(up_flip - down_flip - 2*span/decisions)'
.save v(decision) v(ramp)
.end
