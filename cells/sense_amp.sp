.subckt sense_amp bl blb sae q qb vdd vss

* isolation
xpiso_bl q sae bl vdd sg13_lv_pmos w=1u l=0.13u $ q tracks bl during development and opens early on sae
xpiso_blb qb sae blb vdd sg13_lv_pmos w=1u l=0.13u $ as bl

* cross-coupled pair
xnq q qb tail vss sg13_lv_nmos w=1.5u l=0.2u $ 0.3 um2 for about 13 mV offset sigma, 0.2 um for a lower threshold than 0.13 um
xnqb qb q tail vss sg13_lv_nmos w=1.5u l=0.2u $ as q
xpq q qb vdd vdd sg13_lv_pmos w=0.6u l=0.2u $ restores the high side, weaker than the nmos pair that decides
xpqb qb q vdd vdd sg13_lv_pmos w=0.6u l=0.2u $ as q

* tail
xntail tail sae vss vss sg13_lv_nmos w=2u l=0.13u $ split within 0.1 ns at ss, wider gains nothing

.ends sense_amp
