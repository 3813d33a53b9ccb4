trim search logic in Icarus against the channel model, one search a target
.include benches/sar_harness.inc
* The tester's vref and start sources come from the bench script, one target a slot. vref steps at
* the beginning of each slot, and start rises 200 ns later, between clock edges.
.include sar_tester.inc

* CHANNEL MODEL
nchannel in out pre vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp 0 0 vdd 0 channel_model
.model channel_model lagless_channel

* SUPPLY, CLOCK AND SEARCH
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 200n 2n 2n 48n 100n)
vrst rst_n 0 pwl(0 0 350n 0 352n {vdd})
xsar clk rst_n start cmp trim4 trim3 trim2 trim1 trim0 clk_cmp done vdd 0 trim_driver

.control
option temp=27
save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(start) v(vdd)
* 34 slots of 3.2 us from 0.55 us, as the bench script sets them
tran 10n 109.4u
linearize v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(start) v(vdd)
set wr_singlescale
wrdata sar_bench.txt v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(start) v(vdd)
.endc
.end
