whole channel from power-up, trim search at 27 C
.include benches/sensor.inc
.include benches/sar_harness.inc
.include cells/channel.spice
* The search runs against vref raised by half a step (2.25 mV), so it ends centred on target.
.param target=0.62 halfstep=2.25m

* CHANNEL
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
vrange range 0 0
vpd pd 0 0
xsen pad 0 sensor cd=20p
vq pad in 0
cload out 0 2p

* SUPPLY AND TESTER
* The supply is up at 1 us, and the slowest bias filter and the DAC reference settle within about
* 10 us at ss_cold. Start at 15 us leaves more than 5 us for in to charge through Rf. The clock
* starts late too, so the quiet part runs in long steps.
vdd vdd 0 pwl(0 0 1u {vdd})
vtarget target 0 {target}
vref vref_src 0 {target + halfstep}
rref vref_src vref 1k
vclk clk 0 pulse(0 {vdd} 13u 2n 2n 48n 100n)
vrst rst_n 0 pwl(0 0 14u 0 14.002u {vdd})
vstart start 0 pwl(0 0 15u 0 15.002u {vdd})
xsar clk rst_n start cmp trim4 trim3 trim2 trim1 trim0 clk_cmp done vdd 0 trim_driver

.control
option temp=27
save v(target) v(out) v(xdut.pre) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(vdd)
tran 1n 18u 0 10n
let last = length(v(done)) - 1
let half = v(vdd)[last]/2
let done_flag = v(done)[last] gt half
let code = 16*(v(trim4)[last] gt half) + 8*(v(trim3)[last] gt half) + 4*(v(trim2)[last] gt half) + 2*(v(trim1)[last] gt half) + (v(trim0)[last] gt half)
meas tran pre_trimmed avg v(xdut.pre) from=17.8u to=18u
let error_mv = 1e3*abs(pre_trimmed - v(target)[last])
* Shaper readiness: how far out still moves over the last 2 us of the power-up run
meas tran out_early avg v(out) from=15.8u to=16u
meas tran out_late avg v(out) from=17.8u to=18u
let out_drift_mv = 1e3*abs(out_late - out_early)
print code done_flag error_mv out_drift_mv
.endc
.end
