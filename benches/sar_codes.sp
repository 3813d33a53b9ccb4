channel model, pre at each held code
* One source carries the code, and behavioural sources put its bits on the trim pins.

* CHANNEL MODEL
nchannel in out pre vref trim4 trim3 trim2 trim1 trim0 clk_cmp cmp 0 0 vdd 0 channel_model
.model channel_model lagless_channel

* SUPPLY AND CODE
vdd vdd 0 {vdd}
vref vref 0 0.629
vclock clk_cmp 0 0
vcode code 0 0
b4 trim4 0 v={vdd}*floor(v(code)/16)
b3 trim3 0 v={vdd}*(floor(v(code)/8) - 2*floor(v(code)/16))
b2 trim2 0 v={vdd}*(floor(v(code)/4) - 2*floor(v(code)/8))
b1 trim1 0 v={vdd}*(floor(v(code)/2) - 2*floor(v(code)/4))
b0 trim0 0 v={vdd}*(v(code) - 2*floor(v(code)/2))

.control
option temp=27
let code = 0
while code < 32
  alter vcode dc = $&code
  op
  echo "pre_code_$&code = $&v(pre)"
  let code = code + 1
end
.endc
.end
