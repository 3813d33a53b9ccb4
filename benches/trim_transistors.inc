* Channel on the corner's transistors, with kit buffers on its pins
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp range pd vdd 0 channel
vrange range 0 0
vpd pd 0 0
xsen in 0 sensor cd=20p
cload out 0 2p
bpre pre 0 v=v(xdut.pre)
xsar clk rst_n start cmp trim4 trim3 trim2 trim1 trim0 clk_cmp done vdd 0 trim_driver
