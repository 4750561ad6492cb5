.include $ROOT/cells/column.sp
.include $ROOT/cells/sourdine_ram.sp
.include $ROOT/benches/trim_code.inc

* pin buffers and loads on the bench supply, the macro on its own
vbench vbench 0 {vdd}
vdd vdd 0 {vdd}

* one ammeter a block group
vmeter_array vdd vdd_array 0
vmeter_rows vdd vdd_rows 0
vmeter_decoder vdd vdd_decoder 0
vmeter_timing vdd vdd_timing 0
vmeter_delay vdd vdd_delay 0
vmeter_clock vdd vdd_clock 0
vmeter_ctrl vdd vdd_ctrl 0
vmeter_precharge vdd vdd_precharge 0
vmeter_write vdd vdd_write 0
vmeter_sense vdd vdd_sense 0
vmeter_latch vdd vdd_latch 0

xram clk rst_n ce we
+ addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ trim0 trim1 trim2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_array vdd_rows vdd_decoder vdd_timing vdd_delay vdd_clock vdd_ctrl vdd_precharge vdd_write vdd_sense vdd_latch
+ 0 sourdine_ram

.options klu
.save v(clk)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xram.sae)
