sourdine-ram first read of the macro bench, word 1 from the worst inner-node state
* the macro bench's stimulus, background and harness at the committed trim code, cut after the
* first read

.include @ROOT@/benches/macro_stimulus.inc
.include @ROOT@/benches/macro_background.inc
@HARNESS@

.save v(xram.bl0) v(xram.blb0) v(xram.bl1) v(xram.blb1) v(xram.bl2) v(xram.blb2) v(xram.bl3) v(xram.blb3) v(xram.bl4) v(xram.blb4) v(xram.bl5) v(xram.blb5) v(xram.bl6) v(xram.blb6) v(xram.bl7) v(xram.blb7) v(xram.bl8) v(xram.blb8) v(xram.bl9) v(xram.blb9) v(xram.bl10) v(xram.blb10) v(xram.bl11) v(xram.blb11) v(xram.bl12) v(xram.blb12) v(xram.bl13) v(xram.blb13) v(xram.bl14) v(xram.blb14) v(xram.bl15) v(xram.blb15)

.control
set num_threads=1
tran 100p @END@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata macro.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xram.sae) v(xram.bl0) v(xram.blb0) v(xram.bl1) v(xram.blb1) v(xram.bl2) v(xram.blb2) v(xram.bl3) v(xram.blb3) v(xram.bl4) v(xram.blb4) v(xram.bl5) v(xram.blb5) v(xram.bl6) v(xram.blb6) v(xram.bl7) v(xram.blb7) v(xram.bl8) v(xram.blb8) v(xram.bl9) v(xram.blb9) v(xram.bl10) v(xram.blb10) v(xram.bl11) v(xram.blb11) v(xram.bl12) v(xram.blb12) v(xram.bl13) v(xram.blb13) v(xram.bl14) v(xram.blb14) v(xram.bl15) v(xram.blb15)
.endc
.end
