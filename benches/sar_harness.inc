* Trim search in Icarus through d_cosim, with kit buffers on the macro pins.
* Needs the deck's vdd parameter, and build/trim_sar.vvp (make rtl) linked into the run folder.
* The search begins on the first clock that finds start high after it was low,
* so start may be a level or a pulse of at least one clock.
* Icarus cannot be restarted for a second analysis in one ngspice run, so a deck
* that holds a code at another temperature uses code_driver in a run of its own.

.subckt trim_driver clk rst_n start cmp trim4 trim3 trim2 trim1 trim0 clk_cmp done vdd vss

* INPUT BRIDGES
a_control [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(cmp vss)]
+ [clk_d rst_n_d start_d cmp_d] sar_sense

* SEARCH LOGIC
a_sar [clk_d rst_n_d start_d cmp_d] [code4 code3 code2 code1 code0 clock_d done_d] trim_sar_model

* OUTPUT BRIDGES AND PIN BUFFERS
a_drive [code4 code3 code2 code1 code0 clock_d done_d]
+ [%vd(drive4 vss) %vd(drive3 vss) %vd(drive2 vss) %vd(drive1 vss) %vd(drive0 vss)
+ %vd(drive_clock vss) %vd(drive_done vss)] sar_drive
xpin4 drive4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xpin3 drive3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xpin2 drive2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xpin1 drive1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xpin0 drive0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xclock drive_clock vss vss vdd vdd clk_cmp sky130_fd_sc_hd__buf_2
xdone drive_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2

* MODELS
* Both thresholds sit at mid-supply: a band between them reads as unknown, and
* Icarus takes a 0 to x to 1 clock as two rising edges.
.model sar_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sar_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model trim_sar_model d_cosim simulation="ivlng" sim_args=["./trim_sar.vvp"] delay=10p
.ends trim_driver

* The same search with the bridges on the pins, for decks on the channel model that load no kit
.subckt model_trim_driver clk rst_n start cmp trim4 trim3 trim2 trim1 trim0 clk_cmp done vdd vss
a_control [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(cmp vss)]
+ [clk_d rst_n_d start_d cmp_d] sar_sense
a_sar [clk_d rst_n_d start_d cmp_d] [code4 code3 code2 code1 code0 clock_d done_d] trim_sar_model
a_drive [code4 code3 code2 code1 code0 clock_d done_d]
+ [%vd(trim4 vss) %vd(trim3 vss) %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss)
+ %vd(clk_cmp vss) %vd(done vss)] sar_drive
.model sar_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sar_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model trim_sar_model d_cosim simulation="ivlng" sim_args=["./trim_sar.vvp"] delay=10p
.ends model_trim_driver

* A held code on the same kit buffers, comparator clock low
.subckt code_driver trim4 trim3 trim2 trim1 trim0 clk_cmp vdd vss code=16
v4 drive4 vss {vdd*floor(code/16)}
v3 drive3 vss {vdd*(floor(code/8) - 2*floor(code/16))}
v2 drive2 vss {vdd*(floor(code/4) - 2*floor(code/8))}
v1 drive1 vss {vdd*(floor(code/2) - 2*floor(code/4))}
v0 drive0 vss {vdd*(code - 2*floor(code/2))}
xpin4 drive4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xpin3 drive3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xpin2 drive2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xpin1 drive1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xpin0 drive0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xclock vss vss vss vdd vdd clk_cmp sky130_fd_sc_hd__buf_2
.ends code_driver
