channel power-up with the code held, baseline of out
.include benches/sensor.inc
.include cells/channel.spice
* The baseline is taken as ready once out stays within 1 % of full scale (about 0.2 mV) of its
* final value. lagless.settle checks that the final value itself has stopped moving.
* With release=1 the supply comes up with pd asserted, pd falls 10 us after the ramp, and the
* record starts at the release with its time counted from there.
.param ramp=2u release=0 held=10u
.param start={ramp + release*held}
.csparam ramp={ramp}
.csparam release={release}
.csparam start={start}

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
vpd pd_src 0 pwl(0 0 {ramp} {release*vdd} {start + 1n} {release*vdd} {start + 3n} 0)
rpd pd_src pd 1k

* CHANNEL
xsen in 0 sensor cd=20p
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
cload out 0 2p

.control
save v(out) v(xdut.pre)
if release > 0
  let stop = start + 120u
  tran 5n $&stop $&start 100n uic
  let since = time - start
  setscale since
else
  tran 5n 120u 0 100n uic
end
wrdata powerup.txt v(out) v(xdut.pre)
.endc
.end
