sourdine-ram reset bench, reset during a write to word 5, then reads after a 1 us clock stop
.include $ROOT/benches/reset_stimulus.inc
.include $ROOT/benches/reset_background.inc
.include $ROOT/benches/macro_harness.inc

.control
set num_threads=1
* steps of up to 10 ns through the clock stop, where nothing switches: against a 1 ns limit the
* dout edges of the reads after the stop moved by at most 1 ps and every count stayed the same, at
* 640 s against 702 s at ff (copies of the ss and ff reset decks of the CI run of 4dd1eb9)
tran 100p 1115n 0 10n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xram.sae)
.endc
.end
