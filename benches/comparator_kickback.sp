comparator kickback into the preamplifier output
.include benches/sensor.inc
.include cells/channel.spice
.param period=500n

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vref vref_src 0 0.63
rref vref_src vref 1k
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* CLOCK
* The comparator clock as the trim search drives it, through a kit buffer.
vclk clk_src 0 pulse(0 {vdd} {period - 150n} 1n 1n 100n {period})
xclk clk_src 0 0 vdd vdd clk_cmp sky130_fd_sc_hd__buf_2

* CHANNEL
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
vrange range 0 0
vpd pd 0 0
xsen in 0 sensor cd=20p
cload out 0 2p
ccmp cmp 0 5f

* The third decision is taken, well after the operating point.
.tran 0.2n {4*period} 0 1n
.meas tran pre_idle avg v(xdut.pre) from={3*period - 200n} to={3*period - 150n}
.meas tran pre_high max v(xdut.pre) from={3*period - 150n} to={4*period - 150n}
.meas tran pre_low min v(xdut.pre) from={3*period - 150n} to={4*period - 150n}
.meas tran kick_mv param='1e3*max(pre_high - pre_idle, pre_idle - pre_low)'
.save v(xdut.pre)
.end
