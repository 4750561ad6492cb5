.subckt write_driver bl blb d wd_en vdd vss

* data and enable inverses
xpd d_n d vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ one gate load
xnd d_n d vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xpen wd_en_n wd_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ two gate loads
xnen wd_en_n wd_en vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum

* pull-downs
xnblb blb d fall_blb vss sg13_lv_nmos w=2u l=0.13u $ 30 fF to 10% in 0.25 ns at ss, -20 C
xnblb_en fall_blb wd_en vss vss sg13_lv_nmos w=2u l=0.13u $ as the data device
xnbl bl d_n fall_bl vss sg13_lv_nmos w=2u l=0.13u $ as blb
xnbl_en fall_bl wd_en vss vss sg13_lv_nmos w=2u l=0.13u $ as blb

* cross-coupled pull-ups, gated off outside a write
xpbl_en rise_bl wd_en_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds the high line against the flipping cell
xpbl bl blb rise_bl vdd sg13_lv_pmos w=0.5u l=0.13u $ as the enable device
xpblb_en rise_blb wd_en_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as bl
xpblb blb bl rise_blb vdd sg13_lv_pmos w=0.5u l=0.13u $ as bl

.ends write_driver
