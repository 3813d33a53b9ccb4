shaper baseline buffer loop gain, return ratio of the shunt device
.include benches/sensor.inc
.include cells/channel.spice
.param cd=20p

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vref vref 0 0.629
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vclk clk_cmp 0 0
vrange range 0 0
vpd pd 0 0

* CHANNEL
xsen in 0 sensor cd={cd}
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
cload out 0 2p

* RETURN RATIO
* base is inside the cell, so the loop is opened at xmbs's transconductance instead of at a
* wire. gcancel takes back the current that xmbs draws for the signal on its gate, and iinj draws
* a test current in its place. The loop gain is then gm times what returns to the gate. The
* control of gcancel is AC-coupled so that the operating point is left as it is.
ectl ctl 0 xdut.xshp.bshunt gate_dc 1
rdc xdut.xshp.bshunt gate_dc 1g
cdc gate_dc 0 1
gcancel 0 xdut.xshp.base ctl 0 0
iinj xdut.xshp.base 0 dc 0 ac 1

.control
op
let gm_shunt = @m.xdut.xshp.xmbs.msky130_fd_pr__nfet_01v8[gm]
* Each analysis opens a plot of its own, so gm is kept in a variable
set gm_value = "$&gm_shunt"

* CLOSED LOOP, IMPEDANCE AT BASE
ac dec 40 1k 1g
let zbase = mag(v(xdut.xshp.base))
meas ac zout_ohm find zbase at=3meg
meas ac zout_dc_ohm find zbase at=1k

* OPEN LOOP
alter @gcancel[gain] = $gm_value
ac dec 40 1k 1g
let tloop = -$gm_value*v(xdut.xshp.bshunt)
let mag = db(tloop)
let phase = 180/pi*cph(tloop)
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase at=ugf
let phase_start = phase[0]
let turns = floor(phase_start/360 + 0.5)
let phase_from_start = phase_ugf - 360*turns
let pm_deg = 180 - abs(phase_from_start)
let ugf_mhz = ugf/1e6
let loop_dc_db = mag[0]
let gm_shunt_us = $gm_value*1e6
print pm_deg ugf_mhz loop_dc_db gm_shunt_us
.endc
.end
