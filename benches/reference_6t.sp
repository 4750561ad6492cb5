.subckt reference_6t bl blb wl vdd vss
xn1 q qb vss vss sg13_lv_nmos w=0.2u l=0.13u $ as the 10t pull-down
xp1 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ as the 10t pull-up
xn3 bl wl q vss sg13_lv_nmos w=0.6u l=0.3u $ as the 10t access device
xn2 qb q vss vss sg13_lv_nmos w=0.2u l=0.13u
xp2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xn4 blb wl qb vss sg13_lv_nmos w=0.6u l=0.3u
.ends reference_6t
