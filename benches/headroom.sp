preamplifier saturation margins at idle and at full scale
.include cells/channel.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vref vref 0 0.6
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vclk clk_cmp 0 0
vrange range 0 0
vpd pd 0 0

* CHANNEL
* Full scale moves pre down by 0.2 V, which a steady 2 uA through Rf does.
cdet in 0 20p
isig 0 in dc 0
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
* Each operating point starts near the bias core's running state, which reaches the same
* solution in about a third of the time that gmin stepping from zero takes
.nodeset v(xdut.xbias.ngate)=0.5 v(xdut.xbias.pgate)=0.54
cload out 0 2p
.end
