model fit: shaper peaks of four triangular charges, Cd 20 pF, code 16
.include benches/sensor.inc
.include cells/channel.spice
* Full scale for the 2 ns / 40 ns triangle moves pre by 0.2 V at tt and Cd 20 pF.
.param qfull=83f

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
* A quarter, a half, three quarters and all of full scale, 1 us apart, so that each baseline has settled
xsen pad 0 sensor cd=20p
itrain 0 pad pwl(0 0 0.3u 0 {0.3u+2n} {0.25*qfull/21n} {0.3u+42n} 0 1.3u 0 {1.3u+2n} {0.5*qfull/21n} {1.3u+42n} 0 2.3u 0 {2.3u+2n} {0.75*qfull/21n} {2.3u+42n} 0 3.3u 0 {3.3u+2n} {qfull/21n} {3.3u+42n} 0)
vq pad in 0
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
cload out 0 2p
ccmp cmp 0 5f

.control
* With steps of at most 1 ns the sampled peaks lie within 1e-4 of those at 0.5 ns (tt). The run ends
* 0.55 us after the last pulse, so that its charge is integrated over as long a window as the others'.
save v(out) i(vq)
tran 0.5n 3.85u 0 1n
wrdata model_train.txt v(out) i(vq)
.endc
.end
