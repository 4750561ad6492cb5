.subckt bitcell bl blb wl nwl vdd vss

* side q
xn1 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1 pu qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xp5 q qb pu vdd sg13_lv_pmos w=0.15u l=0.5u
xn3 bl wl a vss sg13_lv_nmos w=0.5u l=0.3u
xp3 q nwl a vdd sg13_lv_pmos w=0.5u l=0.3u

* side qb
xn2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2 pub q vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xp6 qb q pub vdd sg13_lv_pmos w=0.15u l=0.5u
xn4 blb wl ab vss sg13_lv_nmos w=0.5u l=0.3u
xp4 qb nwl ab vdd sg13_lv_pmos w=0.5u l=0.3u

.ends bitcell
