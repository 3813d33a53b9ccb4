bias start-up from a supply ramp, or from the release of power-down
* With release=1 the supply comes up with pd asserted, and pd falls 10 us after the ramp.
.param ramp=2u release=0 held=10u
.param start={ramp + release*held}
.csparam start={start}
.csparam supply={vdd}

* SUPPLY AND POWER-DOWN
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vrange range 0 0
vpd pd_src 0 pwl(0 0 {ramp} {release*vdd} {start + 1n} {release*vdd} {start + 3n} 0)
rpd pd_src pd 1k

* BIAS AND ITS LOADS
xbias vdd 0 ipre ishp idac range pd bias
vsense ipre ipre_load 0
xpreload ipre_load ipre_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshpload ishp ishp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac vdd 0 0 0 0 in hold vdd 0 idac trimdac

* PREAMPLIFIER INPUT
* The input node sits near 0.4 V behind 100 kohm, as Rf holds it, with the sensor capacitance.
vhold hold 0 0.45
rhold hold in 100k
csensor in 0 20p

.control
* A one-point sweep of the supply gives the operating point, because op would take the ramp at t = 0.
dc vdd $&supply $&supply 0.1
let iop = i(vsense)
set iop_value = $&iop

* Take the mean over 10 us once the ramp or the release has ended and 20 us have passed.
let window_start = start + 20u
let window_stop = start + 30u
set window_start = $&window_start
set window_stop = $&window_stop
tran 1n $window_stop 0 0.5u
meas tran isettled avg i(vsense) from=$window_start to=$window_stop
let ratio = isettled / $iop_value
let iop_ua = $iop_value * 1e6
print iop_ua
print ratio
.endc

.end
