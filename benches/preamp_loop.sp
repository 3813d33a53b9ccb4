preamplifier core loop gain at Cd 30 pF, biased by its own bias cell
.include benches/sensor.inc
.include cells/preamp_bias.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ipre 10u
xbias ipre vbif vbpf vbpc rc1 rc2 vsink vdd 0 preamp_bias

* CORE, LOOP OPENED BETWEEN FOLLOWER A AND THE FEEDBACK PAIR
xsen in 0 sensor cd=30p
xpre in fb pre preb vbif vbpf vbpc rc1 rc2 vsink vdd 0 preamp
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
