sourdine-ram power bench, alternating reads and writes at 100 MHz
.include $ROOT/benches/power_stimulus.inc
.include $ROOT/benches/power_background.inc
.include $ROOT/benches/macro_harness.inc

.save i(vsupply_array) i(vsupply_rows) i(vsupply_decoder) i(vsupply_timing) i(vsupply_delay) i(vsupply_clock) i(vsupply_ctrl) i(vsupply_precharge) i(vsupply_write) i(vsupply_sense) i(vsupply_latch)

.control
set num_threads=1

* state at the first clock edge
stop when time > 5n
tran 100p 166n
set filetype=ascii
write first_edge.raw
delete all
resume

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xram.sae) i(vsupply_array) i(vsupply_rows) i(vsupply_decoder) i(vsupply_timing) i(vsupply_delay) i(vsupply_clock) i(vsupply_ctrl) i(vsupply_precharge) i(vsupply_write) i(vsupply_sense) i(vsupply_latch)
.endc
.end
