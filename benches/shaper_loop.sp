shaper_loop: loop gain of the shaper amplifier, opened at its feedback gate

* FOLLOWER B STAND-IN
vpre pre 0 0.5
rpre pre inp 1.5k

* BIAS CELL STAND-IN
xbias0 bset bset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias1 ibias bset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rbias bset 0 105k

* SHAPER AND LOAD
vdd vdd 0 {vdd}
xdut inp out vdd 0 ibias shaper
cload out 0 2p

* One AC current is injected at the amplifier gate (net fb, behind the feedback resistor) and,
* in a second run, one at the amplifier output (net amp, ahead of the output filter). Neither
* carries DC, so both runs share the closed-loop bias.
igate 0 xdut.fb dc 0 ac 1
iout 0 xdut.amp dc 0 ac 0

.control
ac dec 40 1k 1g
let z11 = v(xdut.fb)
let z21 = v(xdut.amp)
alter @igate[acmag] = 0
alter @iout[acmag] = 1
ac dec 40 1k 1g
let z12 = v(xdut.fb)
let z22 = v(xdut.amp)

* The path from amp back to fb is passive, so only the amplifier makes z21 differ from z12.
* The loop gain is the ratio of the two-port determinants with and without that difference.
let loop = z12*(z12-ac1.z21)/(ac1.z11*z22-z12*z12)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase when loop_mag=1 fall=1
meas ac gain_low find loop_mag at=10e3
* cph can land a whole turn away, so the phase at crossover is taken into (-360, 0]
let pm_deg = 180 + phase_at_ugf - 360*ceil(phase_at_ugf/360)
let ugf_mhz = ugf/1e6
let loop_dc_db = 20*log10(gain_low)
print pm_deg ugf_mhz loop_dc_db
.endc
.end
