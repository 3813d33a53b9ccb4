idle supply current and supply rejection at the shaper output
.include benches/sensor.inc
.include cells/channel.spice
.param lowgain=0

* SUPPLY AND PINS
vdd vdd 0 dc {vdd} ac 1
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
xsen pad 0 sensor cd=20p
vq pad in 0
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
cload out 0 2p
ccmp cmp 0 5f

.control
save i(vdd) v(out) v(xdut.pre)
* The operating point leaves the comparator's output latch balanced, and only steps as short as
* these let it fall to one side. With steps of 5 or 20 ns it stays balanced and draws about 60 uA more.
tran 1n 3u
meas tran idle avg i(vdd) from=2u to=3u
let idd_ma = -idle*1e3
print idd_ma
ac dec 10 100k 10meg
let rejection = -db(v(out))
let rejection_pre = -db(v(xdut.pre))
meas ac psrr_db find rejection at=1meg
meas ac psrr_pre_db find rejection_pre at=1meg
.endc
.end
