preamplifier pulse response at half scale, and the shaper's peaking time
.include benches/sensor.inc
.include cells/channel.spice
* Full scale moves pre by 0.2 V at tt and Cd 20 pF: 55 fC in the high range, four times that in
* the low range (lowgain=1). share sets the charge as a part of full scale.
.param cd=20p lowgain=0 share=0.5
.param charge={share*55f*(1 + 3*lowgain)}

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 1k
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vclk clk_cmp 0 0
vrange range 0 {lowgain*vdd}
vpd pd 0 0

* CHANNEL
xsen pad 0 sensor cd={cd} q1={charge} t1=300n
vq pad in 0
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
cload out 0 2p
ccmp cmp 0 5f

.control
save v(xdut.pre) v(out)
tran 0.05n 600n 0 0.5n
let vp = v(xdut.pre)
meas tran out_base avg v(out) from=250n to=299n
let excursion = abs(v(out) - out_base)
meas tran out_time max_at excursion from=300n to=500n
let peak_ns = (out_time - 300n)*1e9
meas tran base avg vp from=250n to=299n
meas tran vmin min vp from=300n to=400n
let drop = base - vmin
let level10 = base - 0.1*drop
let level90 = base - 0.9*drop
meas tran t10 when vp=level10 fall=1
meas tran t90 when vp=level90 fall=1
meas tran vmax max vp from=310n to=600n
let rise_ns = (t90 - t10)*1e9
let overshoot_pct = 100*max(vmax - base, 0)/drop
let step_mv = drop*1e3
print rise_ns overshoot_pct step_mv peak_ns
.endc
.end
