.subckt channel in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd vss

* BLOCKS
xbias vdd vss ipre ishp idac range pd bias
xpreb ipre vbif vbpf vbpc rc1 rc2 vsink vdd vss pd preamp_bias
xpre in pre pre preb vbif vbpf vbpc rc1 rc2 vsink vdd vss range preamp
xdac trim4 trim3 trim2 trim1 trim0 in pre vdd vss idac trimdac
xshp preb out drive drive vdd vss ishp pd shaper
xcmp pre vref clk_cmp cmp vdd vss pd comparator

* WIRE LOADS
* Estimated from a floorplan with the preamplifier core beside the pad, the DAC under it
* and the shaper and comparator in a row, at about 0.1 fF per um of minimum metal. The drawn
* preamplifier core and DAC bring the extracted wiring of in, pre, preb and idac with them.
cw_out out vss 20f
cw_vref vref vss 30f
cw_cmp cmp vss 10f
cw_ipre ipre vss 40f
cw_ishp ishp vss 60f
.ends
