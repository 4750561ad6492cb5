.include $ROOT/cells/column.sp
.include $ROOT/cells/sourdine_ram.sp
.include $ROOT/benches/trim_code.inc

* pin buffers and loads on the bench supply
vbench vbench 0 {vdd}

* one supply a block group, the macro's current being their sum
* a 0 V ammeter from a common vdd in each group's supply left the operating point at ss, -20 C
* without a solution, so each group has a source of its own
vsupply_array vdd_array 0 {vdd}
vsupply_rows vdd_rows 0 {vdd}
vsupply_decoder vdd_decoder 0 {vdd}
vsupply_timing vdd_timing 0 {vdd}
vsupply_delay vdd_delay 0 {vdd}
vsupply_clock vdd_clock 0 {vdd}
vsupply_ctrl vdd_ctrl 0 {vdd}
vsupply_precharge vdd_precharge 0 {vdd}
vsupply_write vdd_write 0 {vdd}
vsupply_sense vdd_sense 0 {vdd}
vsupply_latch vdd_latch 0 {vdd}

xram clk rst_n ce we
+ addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ trim0 trim1 trim2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_array vdd_rows vdd_decoder vdd_timing vdd_delay vdd_clock vdd_ctrl vdd_precharge vdd_write vdd_sense vdd_latch
+ 0 sourdine_ram

.options klu
* trapezoidal integration with a truncation tolerance of 0.5 (ngspice's default is 7): at the
* default settings the kit's transistors never limit the step, which then equals the step limit
* and makes every edge late; with these and a 100 ps limit the first read at ss, -20 and 85 C lands
* within 15 ps and 1.2 mV of a run at a hundredth of the charge tolerance, and halving the limit
* moves it by at most 7 ps and 1.0 mV (a tolerance of 1 was 51 ps late); the macro deck's 400 ps
* limit puts it 4 ps and 0.6 mV further at ss, -20 C
.option method=trap trtol=0.5
* the operating point's first direct iteration always meets a singular matrix at an open
* write-driver node and falls back to gmin stepping; skipping it reaches the same solution,
* every node equal to the printed digit, and a 0.3 ns copy of the ss, -20 C deck takes 59 s
* against 65 s
.option noopiter
.save v(clk)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xram.sae)
