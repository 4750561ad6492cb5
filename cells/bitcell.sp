.subckt bitcell bl blb wl nwl vdd vss

* side q
xn1 q qb vss vss sg13_lv_nmos w=0.2u l=0.13u $ least off-current; 0.15 um leaks more (narrow-width effect)
xp1 pu qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ long: low off-current, weak against a write
xp5 q qb pu vdd sg13_lv_pmos w=0.15u l=0.5u $ anti-leakage stack, as p1
xn3 bl wl a vss sg13_lv_nmos w=0.6u l=0.3u $ most read current per um; 3.5 uA at ss down to nwl -0.22 V
xp3 q nwl a vdd sg13_lv_pmos w=0.6u l=0.3u $ decoupling, matched to n3

* side qb
xn2 qb q vss vss sg13_lv_nmos w=0.2u l=0.13u $ as n1
xp2 pub q vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ as p1
xp6 qb q pub vdd sg13_lv_pmos w=0.15u l=0.5u $ as p5
xn4 blb wl ab vss sg13_lv_nmos w=0.6u l=0.3u $ as n3
xp4 qb nwl ab vdd sg13_lv_pmos w=0.6u l=0.3u $ as p3

.ends bitcell
