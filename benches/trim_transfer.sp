trim transfer, pre against the held code
.include cells/channel.spice
.csparam supply={vdd}

* SUPPLY AND PINS
* One swept source counts the code, and each pin takes its bit at the supply's level.
vdd vdd 0 {vdd}
vref vref 0 0.62
vcode count 0 0
bt4 trim4 0 v = {vdd}*(floor((v(count) + 0.5)/16) - 2*floor((v(count) + 0.5)/32))
bt3 trim3 0 v = {vdd}*(floor((v(count) + 0.5)/8) - 2*floor((v(count) + 0.5)/16))
bt2 trim2 0 v = {vdd}*(floor((v(count) + 0.5)/4) - 2*floor((v(count) + 0.5)/8))
bt1 trim1 0 v = {vdd}*(floor((v(count) + 0.5)/2) - 2*floor((v(count) + 0.5)/4))
bt0 trim0 0 v = {vdd}*(floor(v(count) + 0.5) - 2*floor((v(count) + 0.5)/2))
vclk clk_cmp 0 0
vrange range 0 0
vpd pd 0 0

* CHANNEL
cdet in 0 20p
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
cload out 0 2p

.control
save v(xdut.pre)
dc vcode 0 31 1
wrdata transfer.txt v(xdut.pre)
let pre = v(xdut.pre)
let step_mv = (pre[31] - pre[0])/31*1e3
let reach_low_mv = (pre[16] - pre[0])*1e3
let reach_high_mv = (pre[31] - pre[16])*1e3
let pre_mid_v = pre[16]
print step_mv reach_low_mv reach_high_mv pre_mid_v
.endc
.end
