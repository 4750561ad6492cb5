.subckt column bl blb pch_n wd_en d sae le rst_n dout vdd vss
xprecharge bl blb pch_n vdd precharge
xwrite bl blb d wd_en vdd vss write_driver
xsense bl blb sae q qb vdd vss sense_amp
xlatch q qb le rst_n dout vdd vss output_latch
.ends column
