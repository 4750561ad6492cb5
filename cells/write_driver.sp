.subckt write_driver bl blb d wd_en vdd vss

* data and enable inverses
xpd d_n d vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ one gate load
xnd d_n d vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xpen wd_en_n wd_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ two gate loads
xnen wd_en_n wd_en vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum

* pull-downs
* one side pulls in a write, so both data devices share one enable device and wd_en sees 2 um a column less
xnblb blb d fall vss sg13_lv_nmos w=2u l=0.13u $ 30 fF to 10% in 0.25 ns at ss, -20 C
xnbl bl d_n fall vss sg13_lv_nmos w=2u l=0.13u $ as blb
xnen_fall fall wd_en vss vss sg13_lv_nmos w=2u l=0.13u $ as the data device

* cross-coupled pull-ups, gated off outside a write
xpbl_en rise_bl wd_en_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds the high line against the flipping cell
xpbl bl blb rise_bl vdd sg13_lv_pmos w=0.5u l=0.13u $ as the enable device
xpblb_en rise_blb wd_en_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as bl
xpblb blb bl rise_blb vdd sg13_lv_pmos w=0.5u l=0.13u $ as bl

.ends write_driver
