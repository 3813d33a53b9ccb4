model against transistors: 1 ns pulse at half scale, Cd 20 pF, code 16
* The bench script sets lowgain (0 or 1), which selects the range and scales the charge fourfold.
.include benches/sensor.inc
.include cells/channel.spice
* Half of the 57 fC full scale of the 1 ns pulse at Cd 20 pF.
.param qhalf={27.5f*(1 + 3*lowgain)}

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

* TRANSISTORS
xsen pad 0 sensor cd=20p q1={qhalf} t1=300n
vq pad in 0
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
cload out 0 2p
ccmp cmp 0 5f

* MODEL
xsen_model pad_model 0 sensor cd=20p q1={qhalf} t1=300n
vq_model pad_model in_model 0
nmodel in_model out_model pre_model vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp_model range pd vdd 0 lagless_fit
cload_model out_model 0 2p

.control
save v(out) v(out_model) v(xdut.pre) v(pre_model)
tran 0.1n 500n 0 0.5n
meas tran base avg v(out) from=250n to=299n
meas tran base_model avg v(out_model) from=250n to=299n
let excursion = abs(v(out) - base)
let excursion_model = abs(v(out_model) - base_model)
meas tran peak max excursion from=300n to=500n
meas tran peak_model max excursion_model from=300n to=500n
meas tran peak_time max_at excursion from=300n to=500n
meas tran peak_time_model max_at excursion_model from=300n to=500n
let peak_mv = peak*1e3
let model_peak_mv = peak_model*1e3
let peak_ns = (peak_time - 300n)*1e9
let model_peak_ns = (peak_time_model - 300n)*1e9
echo "pulse $&peak_mv $&model_peak_mv $&peak_ns $&model_peak_ns"
wrdata model_pulse.txt v(out) v(out_model) v(xdut.pre) v(pre_model)
.endc
.end
