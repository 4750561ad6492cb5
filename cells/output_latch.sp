.subckt output_latch q qb rst_n dout vdd vss

* input inverters
* the amplifier sees only these gates, whose state follows q and qb alone, so its load never depends on dout
xpq q_n q vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ trips low, so the common-mode dip of a slow decision seldom drives both halves
xnq q_n q vss vss sg13_lv_nmos w=0.5u l=0.13u $ as the pmos
xpqb qb_n qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as q
xnqb qb_n qb vss vss sg13_lv_nmos w=0.5u l=0.13u $ as q

* reset
xprst rst rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ one gate load
xnrst rst rst_n vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum

* set, blocked while rst_n is low
xpset_q set_n qb_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ releases the pin pull-up when the amplifier is restored
xpset_rst set_n rst_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ as the data device
xnset_q set_n qb_n set_mid vss sg13_lv_nmos w=1.2u l=0.13u $ two in series, each twice an inverter's
xnset_rst set_mid rst_n vss vss sg13_lv_nmos w=1.2u l=0.13u $ as the data device

* pin driver
xpout dout set_n vdd vdd sg13_lv_pmos w=3u l=0.13u $ kit buffer input and 10 fF in about 0.1 ns at ss
xnout dout q_n vss vss sg13_lv_nmos w=1.2u l=0.13u $ gate as the set nand's, so q_n and qb_n carry equal loads
xnclear dout rst vss vss sg13_lv_nmos w=0.5u l=0.13u $ overpowers the keeper

* keeper, holds dout while q and qb are both high
* each half is cut while the pin driver pulls against it
xpkeep_n dout_n dout vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum
xnkeep_n dout_n dout vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xpkeep dout dout_n keep_p vdd sg13_lv_pmos w=0.4u l=0.13u $ two in series
xpkeep_q keep_p q_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ as the set nand's pmos
xnkeep dout dout_n keep_n vss sg13_lv_nmos w=0.3u l=0.13u $ two in series
xnkeep_set keep_n set_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ as the keeper

.ends output_latch
