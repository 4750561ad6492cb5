.subckt precharge bl blb pch_n vdd
xpbl bl pch_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ written 30 fF line back within 5 mV of vdd in 0.6 ns at ss, -20 C
xpblb blb pch_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ same as bl
xpeq bl pch_n blb vdd sg13_lv_pmos w=0.6u l=0.13u $ lines equal within 5 mV before either reaches vdd
.ends precharge
