# Noise shares: a block is matched by its place in the name

The shaper's share of the output noise power (row `shaper_noise_share`) summed every generator whose name held `.xshp.`. The bias cell's output device to the shaper is also named `xshp`, so its noise (`xdut.xbias.xshp`) was counted as the shaper's. At tt on the noise bench at 97fe96a the share read 40.47 % where the shaper's own generators give 39.96 %.

The noise measurement now takes a generator's block from the instance that follows `xdut` in its name, for the shaper's share and for the budget by block (`lagless.enc --budget`, which prints `share_BLOCK_pct` for every block and fails when the blocks do not add up to the total within 2 %). The same run gives, at tt: bias 16.9 %, preamplifier core 28.1 %, its bias 2.0 %, DAC 9.7 %, shaper 40.0 %, sensor 3.3 %, comparator under 0.01 %. A pytest case names a bias device `xshp` and checks that it stays in the bias cell's share.
