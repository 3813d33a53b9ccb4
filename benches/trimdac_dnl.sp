trim DAC step and differential nonlinearity over all 32 codes

.param period=2u
.csparam period={period}

* SUPPLY AND REFERENCE
* A PMOS mirror of the bias cell's idac device feeds 720 nA into iref.
vdd vdd 0 {vdd}
iset pgate 0 720n
xrefdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=18 ad=2.262 as=2.262 pd=16.18 ps=16.18
xrefout iref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=18 ad=2.262 as=2.262 pd=16.18 ps=16.18

* CODE COUNTER
* Each trim pin toggles at twice the period of the bit below it, so the code counts 0 to 31,
* one code per period, through 1 kohm with 1 ns edges.
vc0 code0 0 pulse(0 {vdd} {1*period} 1n 1n {1*period-1n} {2*period})
vc1 code1 0 pulse(0 {vdd} {2*period} 1n 1n {2*period-1n} {4*period})
vc2 code2 0 pulse(0 {vdd} {4*period} 1n 1n {4*period-1n} {8*period})
vc3 code3 0 pulse(0 {vdd} {8*period} 1n 1n {8*period-1n} {16*period})
vc4 code4 0 pulse(0 {vdd} {16*period} 1n 1n {16*period-1n} {32*period})
rc0 code0 trim0 1k
rc1 code1 trim1 1k
rc2 code2 trim2 1k
rc3 code3 trim3 1k
rc4 code4 trim4 1k

* PREAMPLIFIER NODES
* The loop holds in near 0.4 V and pre near 0.6 V, so both are sources here.
vin in 0 0.4
vpre dump 0 0.6

xdac trim4 trim3 trim2 trim1 trim0 in dump vdd 0 iref trimdac

.control
save i(vin)
let stop = period * 32
tran 10n $&stop 0 100n

* Mean sink current over the last quarter of each code's period
let current = vector(32)
let code = 0
while code < 32
  let window_start = (code + 0.7) * period
  let window_stop = (code + 0.95) * period
  meas tran sink avg i(vin) from=$&window_start to=$&window_stop
  let current[code] = -sink
  let code = code + 1
end

let step = (current[31] - current[0]) / 31
let steps = current[1,31] - current[0,30]
let dnl = steps / step - 1
let step_na = step * 1e9
let dnl_lsb = vecmax(abs(dnl))
print step_na
print dnl_lsb
.endc

.end
