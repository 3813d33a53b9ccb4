channel power-up with the code held, baseline of out
.include benches/sensor.inc
.include cells/channel.spice
* The baseline is taken as ready once out stays within 1 % of full scale (about 0.2 mV) of its
* final value. lagless.settle checks that the final value itself has stopped moving.
.param ramp=2u
.csparam ramp={ramp}

* SUPPLY AND PINS
* The tester's pins follow the supply, as the code driver's buffers would.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref vref 0 0.62
vt4 trim4 0 pwl(0 0 {ramp} {vdd})
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vclk clk_cmp 0 0
vrange range 0 0
vpd pd 0 0

* CHANNEL
xsen in 0 sensor cd=20p
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
cload out 0 2p

.control
save v(out) v(xdut.pre)
tran 5n 120u 0 20n uic
wrdata powerup.txt v(out) v(xdut.pre)
.endc
.end
