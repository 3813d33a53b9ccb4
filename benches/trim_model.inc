* Channel model and the search logic on bridges, for runs that load no kit
nchannel in out pre vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp 0 0 vdd 0 channel_model
.model channel_model lagless_channel
xsar clk rst_n start cmp trim4 trim3 trim2 trim1 trim0 clk_cmp done vdd 0 model_trim_driver
