shaper-peak linearity over eight triangular charges, at both ends of the vref range
.include benches/sensor.inc
.include cells/channel.spice
* Full scale for the 2 ns / 40 ns triangle moves pre by 0.2 V at tt and Cd 20 pF, with four times
* the charge in the low range (lowgain=1).
.param lowgain=0
.param qfull={83f*(1 + 3*lowgain)}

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
vrange range 0 {lowgain*vdd}
vpd pd 0 0

* CHANNEL
xsen pad 0 sensor cd=20p
itrain 0 pad pwl(0 0 1.0u 0 {1.0u+2n} {1*qfull/8/21n} {1.0u+42n} 0 2.0u 0 {2.0u+2n} {2*qfull/8/21n} {2.0u+42n} 0 3.0u 0 {3.0u+2n} {3*qfull/8/21n} {3.0u+42n} 0 4.0u 0 {4.0u+2n} {4*qfull/8/21n} {4.0u+42n} 0 5.0u 0 {5.0u+2n} {5*qfull/8/21n} {5.0u+42n} 0 6.0u 0 {6.0u+2n} {6*qfull/8/21n} {6.0u+42n} 0 7.0u 0 {7.0u+2n} {7*qfull/8/21n} {7.0u+42n} 0 8.0u 0 {8.0u+2n} {8*qfull/8/21n} {8.0u+42n} 0)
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
* The vref port is held to 25 mV either side of pre at code 16 (0.629 V at tt, 27 C), and each
* search runs against its end raised by half a step (2.25 mV).
* Results are kept in variables, because every analysis opens a plot of its own.
save v(out) i(vq) v(xdut.pre) v(vdd) v(corner_temp)
op
set supply = "$&v(vdd)"
set corner_temp = "$&v(corner_temp)"
set position = 0

foreach end low high
  let level = 0.629 - 0.025 + 2.25e-3 + 0.05*$position
  set level = "$&level"
  let next = $position + 1
  set position = "$&next"

  * SEARCH AT 27 C
  * Operating points stand in for the comparator, so the code is the one an offset-free search finds.
  option temp=27
  alter vref dc = $level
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
    if v(xdut.pre) lt $level
      set code = $trial
    end
    let weight = $weight/2
    set weight = "$&weight"
  end
  set code_$end = $code

  * HOLD THE CODE
  let code = $code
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
  option temp=$corner_temp

  * EIGHT CHARGES
  * The triangles' corners are breakpoints, so the step may grow to 2 ns between them. The sampled
  * peaks then lie within 1.5e-4 of those at a 0.5 ns step, and the INL within 0.003 %FS (tt).
  tran 0.5n 8.9u 0 2n
  wrdata linearity_{$end}.txt v(out) i(vq)
end

echo "code_low = $code_low"
echo "code_high = $code_high"
.endc
.end
