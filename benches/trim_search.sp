trim search at 27 C from the operating point, at both ends of the vref range
.include benches/sensor.inc
.include benches/sar_harness.inc
.include cells/channel.spice
* The vref port is held to 25 mV either side of pre at code 16 (0.629 V at tt, 27 C). Each search
* runs against its target raised by half a step (2.25 mV), so it ends centred on target.
.param centre=0.629 reach=25m halfstep=2.25m
.param low_target={centre - reach} high_target={centre + reach}

* CHANNEL
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
* Each operating point starts near the bias core's running state, which reaches the same
* solution in about a third of the time that gmin stepping from zero takes
.nodeset v(xdut.xbias.ngate)=0.5 v(xdut.xbias.pgate)=0.54
vrange range 0 0
vpd pd 0 0
xsen in 0 sensor cd=20p
cload out 0 2p

* SUPPLY AND TESTER
* The low end is searched first. vref steps to the high end after that code is read, and a second
* start restarts the search from code 16.
vdd vdd 0 {vdd}
vtarget target 0 pwl(0 {low_target} 3.2u {low_target} 3.21u {high_target})
vref vref_src 0 pwl(0 {low_target + halfstep} 3.2u {low_target + halfstep} 3.21u {high_target + halfstep})
rref vref_src vref 1k
vclk clk 0 pulse(0 {vdd} 200n 2n 2n 48n 100n)
vrst rst_n 0 pwl(0 0 150n 0 152n {vdd})
vstart start 0 pwl(0 0 250n 0 252n {vdd} 3.2u {vdd} 3.202u 0 3.35u 0 3.352u {vdd})
xsar clk rst_n start cmp trim4 trim3 trim2 trim1 trim0 clk_cmp done vdd 0 trim_driver

.control
save v(target) v(xdut.pre) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(vdd)
* The clock's edges are breakpoints, and steps of up to 10 ns between them give the codes and
* errors of a run at 1 ns.
tran 1n 6.4u 0 10n

* LOW END
meas tran supply find v(vdd) at=3.1u
let half = supply/2
meas tran bit4 find v(trim4) at=3.1u
meas tran bit3 find v(trim3) at=3.1u
meas tran bit2 find v(trim2) at=3.1u
meas tran bit1 find v(trim1) at=3.1u
meas tran bit0 find v(trim0) at=3.1u
meas tran finished find v(done) at=3.1u
let done_low = finished gt half
let code_low = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
meas tran pre_low avg v(xdut.pre) from=3.0u to=3.2u
meas tran target_low find v(target) at=3.1u
let error_low_mv = 1e3*abs(pre_low - target_low)

* HIGH END
meas tran bit4 find v(trim4) at=6.3u
meas tran bit3 find v(trim3) at=6.3u
meas tran bit2 find v(trim2) at=6.3u
meas tran bit1 find v(trim1) at=6.3u
meas tran bit0 find v(trim0) at=6.3u
meas tran finished find v(done) at=6.3u
let done_high = finished gt half
let code_high = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
meas tran pre_high avg v(xdut.pre) from=6.2u to=6.4u
meas tran target_high find v(target) at=6.3u
let error_high_mv = 1e3*abs(pre_high - target_high)

print code_low done_low error_low_mv code_high done_high error_high_mv
let error_mv = error_low_mv
print error_mv
let error_mv = error_high_mv
print error_mv
.endc
.end
