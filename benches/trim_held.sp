trim code held at -40 and 105 C
.include benches/sensor.inc
.include benches/sar_harness.inc
.include cells/channel.spice

* CHANNEL
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
* Each operating point starts near the bias core's running state, which reaches the same
* solution in about a third of the time that gmin stepping from zero takes
.nodeset v(xdut.xbias.ngate)=0.5 v(xdut.xbias.pgate)=0.54
vrange range 0 0
vpd pd 0 0
xsen in 0 sensor cd=20p
cload out 0 2p

* SUPPLY AND TESTER
vdd vdd 0 {vdd}
vref vref 0 0.62
xcode trim4 trim3 trim2 trim1 trim0 clk_cmp vdd 0 code_driver code={code}

.control
op
let pre_27 = v(xdut.pre)
option temp=-40
op
let cold_mv = 1e3*(v(xdut.pre) - op1.pre_27)
option temp=105
op
let hot_mv = 1e3*(v(xdut.pre) - op1.pre_27)
let drift_mv = abs(hot_mv)
if abs(op2.cold_mv) gt drift_mv
  let drift_mv = abs(op2.cold_mv)
end
print op2.cold_mv hot_mv drift_mv
.endc
.end
