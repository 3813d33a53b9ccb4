trim procedure: power-up, search at 27 C, code and pre read back
* The bench script puts the channel (model or transistors) and the search logic ahead of this,
* on nodes in, out, pre, vref, the trim pins, clk_cmp, cmp, clk, rst_n, start, done and vdd.
.param halfstep=2.25m

* SUPPLY AND TESTER
* The supply is up at 1 us. The bias filters and the DAC reference settle within about 10 us, so
* the search starts at 15 us.
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref_src 0 {target + halfstep}
rref vref_src vref 1k
vclk clk 0 pulse(0 {vdd} 13u 2n 2n 48n 100n)
vrst rst_n 0 pwl(0 0 14u 0 14.002u {vdd})
vstart start 0 pwl(0 0 15u 0 15.002u {vdd})

.control
option temp=27
save v(pre) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(vdd)
tran 1n 18u
let last = length(v(done)) - 1
let half = v(vdd)[last]/2
let search_done = v(done)[last] gt half
let search_code = 16*(v(trim4)[last] gt half) + 8*(v(trim3)[last] gt half) + 4*(v(trim2)[last] gt half) + 2*(v(trim1)[last] gt half) + (v(trim0)[last] gt half)
meas tran pre_held avg v(pre) from=17.8u to=18u
let search_pre = pre_held
print search_code search_done search_pre
.endc
.end
