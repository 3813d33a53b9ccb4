preamplifier core loop gain, biased by the bias cells
.include benches/sensor.inc
.include cells/bias.spice
.include cells/preamp_bias.spice
.param cd=30p lowgain=0

* SUPPLY AND BIAS
* The beta multiplier sets the corner's currents (about 0.7 times tt at ss_cold, 1.4 at ff_hot).
vdd vdd 0 {vdd}
vrange range 0 {lowgain*vdd}
vpd pd 0 0
xref vdd 0 ipre ishp idac range pd bias
xshpload ishp ishp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdacload idac idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias ipre vbif vbpf vbpc rc1 rc2 vsink vdd 0 pd preamp_bias

* CORE, LOOP OPENED BETWEEN FOLLOWER A AND THE FEEDBACK PAIR
xsen in 0 sensor cd={cd}
xpre in fb pre preb vbif vbpf vbpc rc1 rc2 vsink vdd 0 range preamp
* Comparator gate filter on pre, shaper input capacitor on preb
cpre pre 0 0.2p
cpreb preb 0 1.5p

* Middlebrook's double injection: a series voltage and a shunt current at the break
vinj fb pre dc 0 ac 1
iinj 0 pre dc 0 ac 0

.control
ac dec 40 100 10g
let tv = -v(pre)/v(fb)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 100 10g
let iy = -ac2.i(vinj)
let ti = -(1 - iy)/iy
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(tloop)
let phase = 180/pi*cph(tloop)
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase at=ugf
let pm_deg = 180 + phase_ugf - 360*ceil(phase_ugf/360)
let ugf_mhz = ugf/1e6
let gain_dc_db = mag[0]
print pm_deg ugf_mhz gain_dc_db
.endc
.end
