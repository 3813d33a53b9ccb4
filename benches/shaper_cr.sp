shaper CR time constant: AC of the channel from the sensor current to pre and out, code 16, Cd 20 pF
.include benches/sensor.inc
.include cells/channel.spice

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
xsen pad 0 sensor cd=20p
isig 0 pad dc 0 ac 1
vq pad in 0
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
cload out 0 2p
ccmp cmp 0 5f

.control
* The fit's band only, on the model bench's frequency grid, so both benches fit the same points.
* The record has the model bench's columns.
save v(xdut.pre) v(out) v(in) i(vq)
ac dec 20 100k 200meg
let pre_re = real(v(xdut.pre))
let pre_im = imag(v(xdut.pre))
let out_re = real(v(out))
let out_im = imag(v(out))
let in_re = real(v(in))
let in_im = imag(v(in))
let pin_re = real(i(vq))
let pin_im = imag(i(vq))
wrdata shaper_cr.txt pre_re pre_im out_re out_im in_re in_im pin_re pin_im
.endc
.end
