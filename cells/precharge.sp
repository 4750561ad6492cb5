.subckt precharge bl blb pch_n vdd
xpbl bl pch_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ written line back within 5 mV of vdd in about 1.2 ns at ss, -20 C, well inside the cycle, and a light pch_n
xpblb blb pch_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ same as bl
xpeq bl pch_n blb vdd sg13_lv_pmos w=0.3u l=0.13u $ lines equal within 5 mV before either reaches vdd
.ends precharge
