model fit: operating points at three temperatures, DC sweep of the input current, idle current
* The bench script sets lowgain (0 or 1). The test current and the sweep scale with the range's full scale.
.param scale={1 + 3*lowgain}
.csparam scale={scale}
.include cells/channel.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 1k
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vclk clk_cmp 0 0
vrange range 0 {lowgain*vdd}
vpd pd 0 0

* CHANNEL
* No sensor: its dark current reaches tens of nA at 105 C and would read as a DAC step.
isig 0 in dc 0
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
* Each operating point starts near the bias core's running state, which reaches the same
* solution in about a third of the time that gmin stepping from zero takes
.nodeset v(xdut.xbias.ngate)=0.5 v(xdut.xbias.pgate)=0.54
cin in 0 20p
cload out 0 2p
ccmp cmp 0 5f

* TEMPERATURE READOUT
btemp corner_temp 0 v=temper

.control
save v(in) v(xdut.pre) v(out) i(vdd) v(vdd) v(corner_temp)
op
set supply = "$&v(vdd)"
set corner_temp = "$&v(corner_temp)"
let test = 1u*scale
set test = "$&test"
let sweep_stop = 2u*scale
set sweep_stop = "$&sweep_stop"
let sweep_step = 0.1u*scale
set sweep_step = "$&sweep_step"

* OPERATING POINTS
* Each line: temperature (C), code, input current (A), V(in) and V(pre) in uV, since echo keeps six digits
foreach temperature -40 27 105
  option temp=$temperature
  alter vt4 dc = 0
  alter vt3 dc = 0
  alter vt2 dc = 0
  alter vt1 dc = 0
  alter vt0 dc = 0
  alter isig dc = 0
  op
  let vin_uv = 1e6*v(in)
  let pre_uv = 1e6*v(xdut.pre)
  echo "point $temperature 0 0 $&vin_uv $&pre_uv"
  alter isig dc = $test
  op
  let vin_uv = 1e6*v(in)
  let pre_uv = 1e6*v(xdut.pre)
  echo "point $temperature 0 $test $&vin_uv $&pre_uv"
  alter isig dc = 0
  alter vt4 dc = $supply
  alter vt3 dc = $supply
  alter vt2 dc = $supply
  alter vt1 dc = $supply
  alter vt0 dc = $supply
  op
  let vin_uv = 1e6*v(in)
  let pre_uv = 1e6*v(xdut.pre)
  echo "point $temperature 31 0 $&vin_uv $&pre_uv"
end

* LINEARITY AT CODE 16
option temp=$corner_temp
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
dc isig 0 $sweep_stop $sweep_step
wrdata model_dc.txt v(xdut.pre)

* IDLE CURRENT AND BASELINE
* A failed operating point would leave the comparator's latch undecided, so both come from a transient,
* whose steps stay short enough for the latch to fall to one side.
alter isig dc = 0
tran 2n 2u
meas tran idle avg i(vdd) from=1.5u to=2u
meas tran base avg v(out) from=1.5u to=2u
let idd_ma = -idle*1e3
echo "quiescent $&idd_ma $&base"
.endc
.end
