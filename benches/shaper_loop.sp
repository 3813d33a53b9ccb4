shaper amplifier loop gain, opened between the amplifier's output and the network
.include benches/sensor.inc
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

* CHANNEL, WITH THE SHAPER'S LOOP OPENED AT ITS OUTPUT
xsen in 0 sensor cd={cd}
xbias vdd 0 ipre ishp idac range pd bias
xpreb ipre vbif vbpf vbpc rc1 rc2 vsink vdd 0 pd preamp_bias
xpre in pre pre preb vbif vbpf vbpc rc1 rc2 vsink vdd 0 range preamp
xdac trim4 trim3 trim2 trim1 trim0 in pre vdd 0 idac trimdac
xshp preb out drive sense vdd 0 ishp pd shaper
xcmp pre vref clk_cmp cmp vdd 0 pd comparator
cload out 0 2p

* Middlebrook's double injection: a series voltage and a shunt current at the break
vinj sense drive dc 0 ac 1
iinj 0 drive dc 0 ac 0

.control
ac dec 40 1k 1g
let tv = -v(drive)/v(sense)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1k 1g
let iy = -ac2.i(vinj)
let ti = -(1 - iy)/iy
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(tloop)
let phase = 180/pi*cph(tloop)
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase at=ugf
* The phase is continuous from the lowest frequency, where cph may start a whole turn away. The
* Miller zero and the network's positive path can lift it above its low-frequency value before
* crossover, so the margin is the distance from -180 degrees on either side.
let phase_start = phase[0]
let turns = floor(phase_start/360 + 0.5)
let phase_from_start = phase_ugf - 360*turns
let pm_deg = 180 - abs(phase_from_start)
let ugf_mhz = ugf/1e6
let loop_dc_db = mag[0]
print pm_deg ugf_mhz loop_dc_db
.endc
.end
