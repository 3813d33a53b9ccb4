shaper peaking time and edge feedthrough at half scale
.include benches/sensor.inc
.include cells/channel.spice
* Half of the 57 fC full scale of the 1 ns pulse at Cd 20 pF.
.param qhalf=27.5f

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
vrange range 0 0
vpd pd 0 0

* CHANNEL
xsen pad 0 sensor cd=20p q1={qhalf} t1=300n
vq pad in 0
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
cload out 0 2p
ccmp cmp 0 5f

.control
save v(out) v(xdut.xshp.plus)
tran 0.1n 500n 0 0.5n

* PEAK
meas tran base avg v(out) from=250n to=299n
meas tran plus_base avg v(xdut.xshp.plus) from=250n to=299n
let excursion = abs(v(out) - base)
meas tran peak max excursion from=300n to=500n
meas tran peak_time max_at excursion from=300n to=500n
meas tran peak_value find v(out) at=peak_time
let peak_ns = (peak_time - 300n)*1e9
let peak_mv = peak*1e3

* FEEDTHROUGH
* The lead of out over the filter's own node (plus), taken in the direction of the main lobe,
* from the pulse to the peak of plus. A lag of the amplifier or of the output RC reads negative
* up to there. After it plus falls, and out, held back by the RC, would read a lag as a lead.
let lobe_sign = (peak_value - base)/abs(peak_value - base)
let plus_excursion = abs(v(xdut.xshp.plus) - plus_base)
meas tran plus_peak_time max_at plus_excursion from=300n to=500n
let lead = lobe_sign*((v(out) - base) - (v(xdut.xshp.plus) - plus_base))
meas tran lead_max max lead from=300n to=plus_peak_time
let feedthrough_pct = 100*lead_max/peak
let plus_peak_ns = (plus_peak_time - 300n)*1e9
print peak_ns peak_mv feedthrough_pct plus_peak_ns
.endc
.end
