pre after changes of range, also after a power-down cycle and after a tenfold overload
.include benches/sensor.inc
.include cells/channel.spice
* Changes of range at 2 and 10 us, power-down from 19 to 23 us, changes at 50 and 58 us, a tenfold
* 1 ns overload in the high range at 67 us and a last change at 70 us. lagless.settle finds the
* changes on the range pin and judges pre over 7 us after each.
.param qover=570f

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

* MODE PINS
vrange range_drive 0 pwl(0 0 2u 0 2.001u {vdd} 10u {vdd} 10.001u 0 50u 0 50.001u {vdd} 58u {vdd} 58.001u 0 70u 0 70.001u {vdd})
xrange range_drive 0 0 vdd vdd range sky130_fd_sc_hd__buf_2
vpd pd_drive 0 pwl(0 0 19u 0 19.001u {vdd} 23u {vdd} 23.001u 0)
xpd pd_drive 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* CHANNEL
xsen pad 0 sensor cd=20p q1={qover} t1=67u
vq pad in 0
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
cload out 0 2p
ccmp cmp 0 5f

.control
save v(xdut.pre) v(range)
tran 2n 80u 0 50n
wrdata range_settle.txt v(xdut.pre) v(range)
.endc
.end
