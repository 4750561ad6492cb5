sourdine-ram power bench, alternating reads and writes at 100 MHz
.include $ROOT/cells/column.sp
.include $ROOT/cells/sourdine_ram.sp
.include $ROOT/benches/trim_code.inc
.include $ROOT/benches/power_stimulus.inc
.include $ROOT/benches/power_background.ic

vbench vbench 0 {vdd}
vdd vdd 0 {vdd}
xram clk rst_n ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 trim0 trim1 trim2 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 sourdine_ram

.options klu
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xram.sae) v(xram.bl0) v(xram.blb0) v(xram.bl1) v(xram.blb1) v(xram.bl2) v(xram.blb2) v(xram.bl3) v(xram.blb3) v(xram.bl4) v(xram.blb4) v(xram.bl5) v(xram.blb5) v(xram.bl6) v(xram.blb6) v(xram.bl7) v(xram.blb7) v(xram.bl8) v(xram.blb8) v(xram.bl9) v(xram.blb9) v(xram.bl10) v(xram.blb10) v(xram.bl11) v(xram.blb11) v(xram.bl12) v(xram.blb12) v(xram.bl13) v(xram.blb13) v(xram.bl14) v(xram.blb14) v(xram.bl15) v(xram.blb15)  i(vdd)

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
wrdata waves.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xram.sae) v(xram.bl0) v(xram.blb0) v(xram.bl1) v(xram.blb1) v(xram.bl2) v(xram.blb2) v(xram.bl3) v(xram.blb3) v(xram.bl4) v(xram.blb4) v(xram.bl5) v(xram.blb5) v(xram.bl6) v(xram.blb6) v(xram.bl7) v(xram.blb7) v(xram.bl8) v(xram.blb8) v(xram.bl9) v(xram.blb9) v(xram.bl10) v(xram.blb10) v(xram.bl11) v(xram.blb11) v(xram.bl12) v(xram.blb12) v(xram.bl13) v(xram.blb13) v(xram.bl14) v(xram.blb14) v(xram.bl15) v(xram.blb15)  i(vdd)
.endc
.end
