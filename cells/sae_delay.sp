* sense-enable delay line: a start-gated chain with 8 taps, one-hot nand tap select

.subckt sae_delay_stage in start out vdd vss
* long channels set about 0.2 ns a stage at ss, 1.08 V, -20 C, and 0.4 ns a code
xpin nand in vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xpstart nand start vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnin nand in mid vss sg13_lv_nmos w=0.3u l=0.5u
xnstart mid start vss vss sg13_lv_nmos w=0.3u l=0.13u
xpout out nand vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnout out nand vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends sae_delay_stage

* offset inverter; short channels keep the offset from slowing when hot, as the cell read speeds up
.subckt sae_delay_inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends sae_delay_inv

.subckt sae_delay_nor3 a b c out vdd vss
xpa m1 a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpb m2 b m1 vdd sg13_lv_pmos w=0.3u l=0.13u
xpc out c m2 vdd sg13_lv_pmos w=0.3u l=0.13u
xna out a vss vss sg13_lv_nmos w=0.15u l=0.13u
xnb out b vss vss sg13_lv_nmos w=0.15u l=0.13u
xnc out c vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends sae_delay_nor3

.subckt sae_delay_nand2 a b out vdd vss
xpa out a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpb out b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xna out a mid vss sg13_lv_nmos w=0.3u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends sae_delay_nand2

.subckt sae_delay_nand4 a b c d out vdd vss
xpa out a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb out b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpc out c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpd out d vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna out a m1 vss sg13_lv_nmos w=0.6u l=0.13u
xnb m1 b m2 vss sg13_lv_nmos w=0.6u l=0.13u
xnc m2 c m3 vss sg13_lv_nmos w=0.6u l=0.13u
xnd m3 d vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends sae_delay_nand4

.subckt sae_delay start trim0 trim1 trim2 sae vdd vss

* offset to code 0, then two stages a code
* every tap stage is gated by start, so each tap clears two gates after start falls
xo1 start o1 vdd vss sae_delay_inv
xo2 o1 o2 vdd vss sae_delay_inv
xo3 o2 o3 vdd vss sae_delay_inv
xo4 o3 o4 vdd vss sae_delay_inv
xo5 o4 o5 vdd vss sae_delay_inv
xo6 o5 o6 vdd vss sae_delay_inv
xo7 o6 o7 vdd vss sae_delay_inv
xo8 o7 o8 vdd vss sae_delay_inv
xo9 o8 o9 vdd vss sae_delay_inv
xo10 o9 o10 vdd vss sae_delay_inv
xo11 o10 o11 vdd vss sae_delay_inv
xo12 o11 o12 vdd vss sae_delay_inv
xo13 o12 o13 vdd vss sae_delay_inv
xo14 o13 o14 vdd vss sae_delay_inv
xo15 o14 o15 vdd vss sae_delay_inv
xo16 o15 o16 vdd vss sae_delay_inv
xo17 o16 o17 vdd vss sae_delay_inv
xo18 o17 o18 vdd vss sae_delay_inv
xo19 o18 o19 vdd vss sae_delay_inv
xo20 o19 o20 vdd vss sae_delay_inv
xo21 o20 o21 vdd vss sae_delay_inv
xo22 o21 o22 vdd vss sae_delay_inv
xo23 o22 o23 vdd vss sae_delay_inv
xo24 o23 o24 vdd vss sae_delay_inv
xo25 o24 o25 vdd vss sae_delay_inv
xo26 o25 o26 vdd vss sae_delay_inv
xo27 o26 o27 vdd vss sae_delay_inv
xo28 o27 o28 vdd vss sae_delay_inv
xo29 o28 o29 vdd vss sae_delay_inv
xo30 o29 o30 vdd vss sae_delay_inv
xo31 o30 o31 vdd vss sae_delay_inv
xo32 o31 offset vdd vss sae_delay_inv
x5 offset start tap0 vdd vss sae_delay_stage
x6 tap0 start s6 vdd vss sae_delay_stage
x7 s6 start tap1 vdd vss sae_delay_stage
x8 tap1 start s8 vdd vss sae_delay_stage
x9 s8 start tap2 vdd vss sae_delay_stage
x10 tap2 start s10 vdd vss sae_delay_stage
x11 s10 start tap3 vdd vss sae_delay_stage
x12 tap3 start s12 vdd vss sae_delay_stage
x13 s12 start tap4 vdd vss sae_delay_stage
x14 tap4 start s14 vdd vss sae_delay_stage
x15 s14 start tap5 vdd vss sae_delay_stage
x16 tap5 start s16 vdd vss sae_delay_stage
x17 s16 start tap6 vdd vss sae_delay_stage
x18 tap6 start s18 vdd vss sae_delay_stage
x19 s18 start tap7 vdd vss sae_delay_stage

* trim inverses
xpt0 trim0_n trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt0 trim0_n trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpt1 trim1_n trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt1 trim1_n trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpt2 trim2_n trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt2 trim2_n trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u

* one-hot tap selects, static with the trim code
xd0 trim2 trim1 trim0 select0 vdd vss sae_delay_nor3
xd1 trim2 trim1 trim0_n select1 vdd vss sae_delay_nor3
xd2 trim2 trim1_n trim0 select2 vdd vss sae_delay_nor3
xd3 trim2 trim1_n trim0_n select3 vdd vss sae_delay_nor3
xd4 trim2_n trim1 trim0 select4 vdd vss sae_delay_nor3
xd5 trim2_n trim1 trim0_n select5 vdd vss sae_delay_nor3
xd6 trim2_n trim1_n trim0 select6 vdd vss sae_delay_nor3
xd7 trim2_n trim1_n trim0_n select7 vdd vss sae_delay_nor3

* tap select, only the selected gate switches
xg0 tap0 select0 pick0_n vdd vss sae_delay_nand2
xg1 tap1 select1 pick1_n vdd vss sae_delay_nand2
xg2 tap2 select2 pick2_n vdd vss sae_delay_nand2
xg3 tap3 select3 pick3_n vdd vss sae_delay_nand2
xg4 tap4 select4 pick4_n vdd vss sae_delay_nand2
xg5 tap5 select5 pick5_n vdd vss sae_delay_nand2
xg6 tap6 select6 pick6_n vdd vss sae_delay_nand2
xg7 tap7 select7 pick7_n vdd vss sae_delay_nand2
xlow pick0_n pick1_n pick2_n pick3_n pick_low vdd vss sae_delay_nand4
xhigh pick4_n pick5_n pick6_n pick7_n pick_high vdd vss sae_delay_nand4

* drive sixteen amplifiers, about 130 fF with the line
xpg1 gate_mid pick_low vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xpg2 gate_n pick_high gate_mid vdd sg13_lv_pmos w=1.5u l=0.13u
xng1 gate_n pick_low vss vss sg13_lv_nmos w=1.2u l=0.13u
xng2 gate_n pick_high vss vss sg13_lv_nmos w=1.2u l=0.13u
xpd sae gate_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xnd sae gate_n vss vss sg13_lv_nmos w=3u l=0.13u
.ends sae_delay
