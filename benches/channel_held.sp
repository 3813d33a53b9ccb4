whole channel at the corner temperature with the 27 C code held, half-scale pulses
.include benches/sensor.inc
.include benches/sar_harness.inc
.include cells/channel.spice
* Full scale moves pre by 0.2 V at tt and Cd 20 pF: 57 fC for the 1 ns pulse, 83 fC for the triangle.
.param qfast=28.5f qtriangle=41.5f

* CHANNEL
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
vrange range 0 0
vpd pd 0 0
xsen pad 0 sensor cd=20p q1={qfast} t1=1u q2={qtriangle} t2=2u
vq pad in 0
cload out 0 2p

* SUPPLY AND TESTER
vdd vdd 0 {vdd}
vref vref 0 0.62
xcode trim4 trim3 trim2 trim1 trim0 clk_cmp vdd 0 code_driver code={code}

.control
save v(out) v(xdut.pre)
tran 0.5n 2.8u 0 0.5n
meas tran base avg v(out) from=0.5u to=0.99u
let excursion = abs(v(out) - base)
meas tran fast_peak max excursion from=1u to=1.6u
meas tran fast_time max_at excursion from=1u to=1.6u
meas tran triangle_peak max excursion from=2u to=2.8u
meas tran triangle_time max_at excursion from=2u to=2.8u
let peak_ns = (fast_time - 1u)*1e9
let peak_mv = fast_peak*1e3
let triangle_peak_ns = (triangle_time - 2u)*1e9
let triangle_peak_mv = triangle_peak*1e3
print peak_ns peak_mv triangle_peak_ns triangle_peak_mv
.endc
.end
