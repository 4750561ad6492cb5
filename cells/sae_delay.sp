* sense-enable delay line: 8 taps of a start-gated chain, binary transmission-gate select

.subckt sae_delay_stage in start out vdd vss
* long channels set about 0.16 ns a stage at ss, 1.08 V, -20 C
xpin nand in vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xpstart nand start vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnin nand in mid vss sg13_lv_nmos w=0.3u l=0.5u
xnstart mid start vss vss sg13_lv_nmos w=0.3u l=0.13u
xpout out nand vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnout out nand vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends sae_delay_stage

.subckt sae_delay_mux in0 in1 select select_n out vdd vss
xn0 in0 select_n out vss sg13_lv_nmos w=0.5u l=0.13u
xp0 in0 select out vdd sg13_lv_pmos w=0.5u l=0.13u
xn1 in1 select out vss sg13_lv_nmos w=0.5u l=0.13u
xp1 in1 select_n out vdd sg13_lv_pmos w=0.5u l=0.13u
.ends sae_delay_mux

.subckt sae_delay start trim0 trim1 trim2 sae vdd vss

* chain, three stages to code 0 and two a code
* the stages are gated by start, so every tap clears two gates after start falls
x1 start start s1 vdd vss sae_delay_stage
x2 s1 start s2 vdd vss sae_delay_stage
x3 s2 start tap0 vdd vss sae_delay_stage
x4 tap0 start s4 vdd vss sae_delay_stage
x5 s4 start tap1 vdd vss sae_delay_stage
x6 tap1 start s6 vdd vss sae_delay_stage
x7 s6 start tap2 vdd vss sae_delay_stage
x8 tap2 start s8 vdd vss sae_delay_stage
x9 s8 start tap3 vdd vss sae_delay_stage
x10 tap3 start s10 vdd vss sae_delay_stage
x11 s10 start tap4 vdd vss sae_delay_stage
x12 tap4 start s12 vdd vss sae_delay_stage
x13 s12 start tap5 vdd vss sae_delay_stage
x14 tap5 start s14 vdd vss sae_delay_stage
x15 s14 start tap6 vdd vss sae_delay_stage
x16 tap6 start s16 vdd vss sae_delay_stage
x17 s16 start tap7 vdd vss sae_delay_stage

* trim inverses
xpt0 trim0_n trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt0 trim0_n trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpt1 trim1_n trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt1 trim1_n trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpt2 trim2_n trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt2 trim2_n trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u

* tap select
xm01 tap0 tap1 trim0 trim0_n m01 vdd vss sae_delay_mux
xm23 tap2 tap3 trim0 trim0_n m23 vdd vss sae_delay_mux
xm45 tap4 tap5 trim0 trim0_n m45 vdd vss sae_delay_mux
xm67 tap6 tap7 trim0 trim0_n m67 vdd vss sae_delay_mux
xm03 m01 m23 trim1 trim1_n m03 vdd vss sae_delay_mux
xm47 m45 m67 trim1 trim1_n m47 vdd vss sae_delay_mux
xm07 m03 m47 trim2 trim2_n tap vdd vss sae_delay_mux

* gate with start and drive sixteen amplifiers
xpg1 gate_n tap vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpg2 gate_n start vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xng1 gate_n tap gmid vss sg13_lv_nmos w=0.6u l=0.13u
xng2 gmid start vss vss sg13_lv_nmos w=0.6u l=0.13u
xpd sae gate_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xnd sae gate_n vss vss sg13_lv_nmos w=2u l=0.13u
.ends sae_delay
