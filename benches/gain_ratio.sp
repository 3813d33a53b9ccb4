gain ratio of the two ranges, shaper peak per charge at half scale
.include benches/sensor.inc
.include cells/channel.spice
* Half scale of the 1 ns pulse is 27.5 fC in the high range and four times that in the low range.
* The operating point is already the baseline's steady state, so the pulse comes at 20 ns and each
* run ends 100 ns after it, past the latest peak.
.param cd=20p lowgain=0 charge=27.5f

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
xsen pad 0 sensor cd={cd} q1={charge} t1=20n
vq pad in 0
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
cload out 0 2p
ccmp cmp 0 5f

.control
save v(out)

* HIGH RANGE
tran 0.1n 120n 0 0.5n
meas tran base_high avg v(out) from=5n to=19n
let excursion = abs(v(out) - base_high)
meas tran peak_high max excursion from=20n to=120n

* LOW RANGE
alterparam lowgain=1
alterparam charge=110f
reset
tran 0.1n 120n 0 0.5n
meas tran base_low avg v(out) from=5n to=19n
let excursion = abs(v(out) - base_low)
meas tran peak_low max excursion from=20n to=120n
let low_peak_mv = 1e3*peak_low

* RATIO
let ratio = (tran1.peak_high/27.5f)/(peak_low/110f)
let high_peak_mv = 1e3*tran1.peak_high
print ratio high_peak_mv low_peak_mv
.endc
.end
