shaper baseline after a tenfold 1 ns overload
.include benches/sensor.inc
.include cells/channel.spice
* Full scale for the 1 ns pulse moves pre by 0.2 V at tt and Cd 20 pF (57 fC). The second run
* raises the charge tenfold.
.param qpulse=57f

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
xsen pad 0 sensor cd=20p q1={qpulse} t1=300n
vq pad in 0
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
cload out 0 2p
ccmp cmp 0 5f

.control
save v(out)

* FULL SCALE AT OUT
tran 0.2n 500n 0 1n
meas tran base_fs avg v(out) from=250n to=299n
meas tran low_fs min v(out) from=300n to=450n
let full_scale_mv = 1e3*(base_fs - low_fs)
let full_scale = base_fs - low_fs

* TENFOLD OVERLOAD
alterparam qpulse=570f
reset
tran 0.5n 2.4u 0 2n
meas tran base_ol avg v(out) from=250n to=299n
meas tran late avg v(out) from=2.29u to=2.31u
meas tran low_ol min v(out) from=300n to=600n
let overload_swing_mv = 1e3*(base_ol - low_ol)
let recovery_pct = 100*abs(late - base_ol)/tran1.full_scale
let full_scale_mv = 1e3*tran1.full_scale
print full_scale_mv overload_swing_mv recovery_pct
.endc
.end
