out and pre after each change of range, at code 16 and at the highest code the trim reaches
.include benches/sensor.inc
.include cells/channel.spice
* The highest code is the one an offset-free search finds at 27 C against the top of the vref
* range raised by half a step. Each code is held through a change to the low range at 5 us and
* back at 21 us. lagless.settle judges out over 15 us after each change.

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vref vref_src 0 0.629
rref vref_src vref 1k
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vclk clk_cmp 0 0
vpd pd 0 0

* RANGE PIN
vrange range_drive 0 pwl(0 0 5u 0 5.001u {vdd} 21u {vdd} 21.001u 0)
xrange range_drive 0 0 vdd vdd range sky130_fd_sc_hd__buf_2

* CHANNEL
xsen pad 0 sensor cd=20p
vq pad in 0
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
* Each operating point starts near the bias core's running state, which reaches the same
* solution in about a third of the time that gmin stepping from zero takes
.nodeset v(xdut.xbias.ngate)=0.5 v(xdut.xbias.pgate)=0.54
cload out 0 2p
ccmp cmp 0 5f

* TEMPERATURE READOUT
btemp corner_temp 0 v=temper

.control
save v(out) v(xdut.pre) v(range) v(vdd) v(corner_temp)
op
set supply = "$&v(vdd)"
set corner_temp = "$&v(corner_temp)"

* SEARCH AT 27 C
* Operating points stand in for the comparator, in the high range that the tester trims in.
option temp=27
let top_target = 0.629 + 0.025 + 2.25e-3
set top_target = "$&top_target"
set code = 0
set weight = 16
repeat 5
  let trial = $code + $weight
  set trial = "$&trial"
  let bit = floor(trial/16)
  alter vt4 dc = $&bit*$supply
  let bit = floor(trial/8) - 2*floor(trial/16)
  alter vt3 dc = $&bit*$supply
  let bit = floor(trial/4) - 2*floor(trial/8)
  alter vt2 dc = $&bit*$supply
  let bit = floor(trial/2) - 2*floor(trial/4)
  alter vt1 dc = $&bit*$supply
  let bit = trial - 2*floor(trial/2)
  alter vt0 dc = $&bit*$supply
  op
  if v(xdut.pre) lt $top_target
    set code = $trial
  end
  let weight = $weight/2
  set weight = "$&weight"
end
echo "code_top = $code"
set code_top = $code
option temp=$corner_temp

* CHANGES OF RANGE
set position = 0
foreach end mid top
  let code = 16 + ($code_top - 16)*$position
  let next = $position + 1
  set position = "$&next"
  let bit = floor(code/16)
  alter vt4 dc = $&bit*$supply
  let bit = floor(code/8) - 2*floor(code/16)
  alter vt3 dc = $&bit*$supply
  let bit = floor(code/4) - 2*floor(code/8)
  alter vt2 dc = $&bit*$supply
  let bit = floor(code/2) - 2*floor(code/4)
  alter vt1 dc = $&bit*$supply
  let bit = code - 2*floor(code/2)
  alter vt0 dc = $&bit*$supply
  tran 2n 37u 0 20n
  wrdata range_change_{$end}.txt v(out) v(xdut.pre) v(range)
end
.endc
.end
