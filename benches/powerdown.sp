channel supply current and comparator output in power-down
.include benches/sensor.inc
.include cells/channel.spice
.param assert=2u settle=500u span=50u
.csparam window_start={assert + settle}
.csparam window_stop={assert + settle + span}
.csparam settle={settle}

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vref vref_src 0 0.5
rref vref_src vref 1k
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vrange range 0 0

* CLOCK
* One decision with pre above vref sets cmp high before power-down.
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 100n 1)
xclk clk_src 0 0 vdd vdd clk_cmp sky130_fd_sc_hd__buf_2

* POWER-DOWN
vpd pd_src 0 pwl(0 0 {assert} 0 {assert + 1n} {vdd})
rpd pd_src pd 1k

* CHANNEL
xsen in 0 sensor cd=20p
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
cload out 0 2p
ccmp cmp 0 5f

.options method=gear

.control
save i(vdd) v(cmp) v(pd)
tran 1n $&window_stop 0 1u
* cmp holds its decision by then, and steps of 1 us can leave no sample between 1.5 and 1.9 us
meas tran cmp_before find v(cmp) at=1.9u
meas tran idle avg i(vdd) from=$&window_start to=$&window_stop
meas tran cmp_level avg v(cmp) from=$&window_start to=$&window_stop
let idd_ua = -idle*1e6
let cmp_mv = cmp_level*1e3
let cmp_before_mv = cmp_before*1e3
print cmp_before_mv
print idd_ua
print cmp_mv
wrdata powerdown.txt i(vdd)
.endc
.end
