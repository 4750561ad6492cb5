bitline load of column 0 during a read, extracted array
* the column as in a read: precharge and write driver off, isolation open, amplifier not enabled;
* every row idle. An ac source on bl0 gives its own capacitance and its coupling to blb0

.include @ROOT@/cells/column.sp

vsupply vdd 0 {vdd}
vsupply_bench vbench 0 {vdd}

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 array

* column 0 measured, the other lines held at vdd
vline bl0 0 dc {vdd} ac 1
vline_bar blb0 0 dc {vdd} ac 0
vhold1 bl1 0 {vdd}
vhold2 bl2 0 {vdd}
vhold3 bl3 0 {vdd}
vhold4 bl4 0 {vdd}
vhold5 bl5 0 {vdd}
vhold6 bl6 0 {vdd}
vhold7 bl7 0 {vdd}
vhold8 bl8 0 {vdd}
vhold9 bl9 0 {vdd}
vhold10 bl10 0 {vdd}
vhold11 bl11 0 {vdd}
vhold12 bl12 0 {vdd}
vhold13 bl13 0 {vdd}
vhold14 bl14 0 {vdd}
vhold15 bl15 0 {vdd}
vhold_bar1 blb1 0 {vdd}
vhold_bar2 blb2 0 {vdd}
vhold_bar3 blb3 0 {vdd}
vhold_bar4 blb4 0 {vdd}
vhold_bar5 blb5 0 {vdd}
vhold_bar6 blb6 0 {vdd}
vhold_bar7 blb7 0 {vdd}
vhold_bar8 blb8 0 {vdd}
vhold_bar9 blb9 0 {vdd}
vhold_bar10 blb10 0 {vdd}
vhold_bar11 blb11 0 {vdd}
vhold_bar12 blb12 0 {vdd}
vhold_bar13 blb13 0 {vdd}
vhold_bar14 blb14 0 {vdd}
vhold_bar15 blb15 0 {vdd}

* column controls as during the development of a read
vpch pch_n 0 {vdd}
vwd_en wd_en 0 0
vd d 0 0
vsae sae 0 0
vdevelop develop_n 0 0
vrestore restore_n 0 {vdd}
vrst rst_n 0 {vdd}
xcolumn0 bl0 blb0 pch_n wd_en d sae develop_n restore_n rst_n dout vdd vdd vdd vdd 0 column
xpin pin dout vbench 0 sg13g2_buf_2
cpin dout 0 10f

* storage nodes, so that the operating point finds every cell on a rail
@NODESETS@

.options klu

.control
set num_threads=1
op
ac lin 1 1e8 1e8
let line_ff = 1e15 * imag(i(vline)) / (-2 * pi * 1e8)
let coupling_ff = 1e15 * imag(i(vline_bar)) / (2 * pi * 1e8)
echo "line_ff = $&line_ff"
echo "coupling_ff = $&coupling_ff"
.endc

.end
