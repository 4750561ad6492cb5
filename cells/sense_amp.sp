.subckt sense_amp bl blb sae develop_n restore_n q qb vdd vss

* isolation, open only while a read develops and sae is low
* the sae device sits on the q side, so the cut at the sae edge leaves q with its own load alone
xpdev_bl bl_mid develop_n bl vdd sg13_lv_pmos w=1.5u l=0.13u $ two in series, q trails bl by under 5 mV at 120 mV/ns at ss
xpiso_bl q sae bl_mid vdd sg13_lv_pmos w=1.5u l=0.13u $ as the develop device
xpdev_blb blb_mid develop_n blb vdd sg13_lv_pmos w=1.5u l=0.13u $ as bl
xpiso_blb qb sae blb_mid vdd sg13_lv_pmos w=1.5u l=0.13u $ as bl

* restore
xprst_q q restore_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ q from 0 to within 10 mV of vdd in 0.33 ns at ss
xprst_qb qb restore_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as q
xpeq q restore_n qb vdd sg13_lv_pmos w=0.3u l=0.13u $ equal before either reaches vdd

* cross-coupled pair
xnq q qb tail vss sg13_lv_nmos w=1.5u l=0.2u $ 0.3 um2 for about 11 mV offset sigma, 0.2 um for a lower threshold than 0.13 um
xnqb qb q tail vss sg13_lv_nmos w=1.5u l=0.2u $ as q
xpq q qb vdd vdd sg13_lv_pmos w=0.6u l=0.2u $ restores the high side, weaker than the nmos pair that decides
xpqb qb q vdd vdd sg13_lv_pmos w=0.6u l=0.2u $ as q

* tail
xntail tail sae vss vss sg13_lv_nmos w=2u l=0.13u $ split within 0.1 ns at ss, wider gains nothing

.ends sense_amp
