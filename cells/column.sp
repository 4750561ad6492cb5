.subckt column bl blb pch_n wd_en d sae develop_n restore_n rst_n dout vdd_precharge vdd_write vdd_sense vdd_latch vss
xprecharge bl blb pch_n vdd_precharge precharge
xwrite bl blb d wd_en vdd_write vss write_driver
xsense bl blb sae develop_n restore_n q qb vdd_sense vss sense_amp
xlatch q qb rst_n dout vdd_latch vss output_latch
.ends column
