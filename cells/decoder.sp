.subckt decoder a0 a1 a2 a3 wl_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss

* predecode gate, and of two address bits
.subckt decoder_and x y out vdd vss
xpx out_n x vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; kept small, so the predecode loses the race to wl_en
xpy out_n y vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnx out_n x mid vss sg13_lv_nmos w=0.8u l=0.13u
xny mid y vss vss sg13_lv_nmos w=0.8u l=0.13u
xpout out out_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; four row gates and the line
xnout out out_n vss vss sg13_lv_nmos w=0.8u l=0.13u
cline out vss 5f ; predecode line along 16 rows
.ends decoder_and

* row gate, nand of wl_en and two predecode lines, then the select driver
* wl_en sits next to the output, because the address lines settle first and leave the stack nodes discharged
.subckt decoder_row enable low high sel vdd vss
xpen row_n enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; wl_en falling ends the access at once
xplow row_n low vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xphigh row_n high vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnen row_n enable mid1 vss sg13_lv_nmos w=1.2u l=0.13u ; three in series
xnlow mid1 low mid2 vss sg13_lv_nmos w=1.2u l=0.13u
xnhigh mid2 high vss vss sg13_lv_nmos w=1.2u l=0.13u
xpsel sel row_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; one wordline driver input
xnsel sel row_n vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends decoder_row

* address inverses
xpa0 a0_n a0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna0 a0_n a0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa1 a1_n a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna1 a1_n a1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa2 a2_n a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna2 a2_n a2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa3 a3_n a3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna3 a3_n a3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* predecoders, a1:a0 and a3:a2
xlow0 a1_n a0_n low0 vdd vss decoder_and
xlow1 a1_n a0 low1 vdd vss decoder_and
xlow2 a1 a0_n low2 vdd vss decoder_and
xlow3 a1 a0 low3 vdd vss decoder_and
xhigh0 a3_n a2_n high0 vdd vss decoder_and
xhigh1 a3_n a2 high1 vdd vss decoder_and
xhigh2 a3 a2_n high2 vdd vss decoder_and
xhigh3 a3 a2 high3 vdd vss decoder_and

* enable line along 16 rows
cenable wl_en vss 10f

* row selects
xrow0 wl_en low0 high0 sel0 vdd vss decoder_row
xrow1 wl_en low1 high0 sel1 vdd vss decoder_row
xrow2 wl_en low2 high0 sel2 vdd vss decoder_row
xrow3 wl_en low3 high0 sel3 vdd vss decoder_row
xrow4 wl_en low0 high1 sel4 vdd vss decoder_row
xrow5 wl_en low1 high1 sel5 vdd vss decoder_row
xrow6 wl_en low2 high1 sel6 vdd vss decoder_row
xrow7 wl_en low3 high1 sel7 vdd vss decoder_row
xrow8 wl_en low0 high2 sel8 vdd vss decoder_row
xrow9 wl_en low1 high2 sel9 vdd vss decoder_row
xrow10 wl_en low2 high2 sel10 vdd vss decoder_row
xrow11 wl_en low3 high2 sel11 vdd vss decoder_row
xrow12 wl_en low0 high3 sel12 vdd vss decoder_row
xrow13 wl_en low1 high3 sel13 vdd vss decoder_row
xrow14 wl_en low2 high3 sel14 vdd vss decoder_row
xrow15 wl_en low3 high3 sel15 vdd vss decoder_row

.ends decoder
