shaper baseline buffer loop gain, return ratio of the shunt device
* benches/baseline_loop.py adds the analyses, with the shunt device found in the netlist by its nets.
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
.end
