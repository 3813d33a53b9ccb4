channel noise at Cd 20 pF and mid-code
.include benches/sensor.inc
.include cells/channel.spice
* A 10 fC, 1 ns pulse gives the peak per electron at out. lagless.enc integrates the spectrum.
.param qtest=10f cdet=20p lowgain=0

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vref vref_src 0 0.62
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
xsen pad 0 sensor cd={cdet} q1={qtest} t1=300n
vq pad in 0
iac 0 in dc 0 ac 1
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
cload out 0 2p

.control
noise v(out) iac dec 20 1 1g 1
setplot noise1
wrdata noise.txt onoise_spectrum
set filetype=ascii
write noise_parts.raw
setplot noise2
let noise_total_uv = onoise_total*1e6
print noise_total_uv
save v(out) i(vq)
tran 0.1n 1u 0 0.5n
wrdata response.txt v(out) i(vq)
.endc
.end
