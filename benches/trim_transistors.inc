* Channel on the corner's transistors, with kit buffers on its pins
xdut in out vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp vdd 0 channel
xsen in 0 sensor cd=20p
cload out 0 2p
bpre pre 0 v=v(xdut.pre)
xsar clk rst_n start cmp trim4 trim3 trim2 trim1 trim0 clk_cmp done vdd 0 trim_driver
