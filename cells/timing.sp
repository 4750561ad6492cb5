* self-timed access control

.subckt timing_delay in out vdd vss
* long first inverter sets about 0.15 ns a pair at ss, 1.08 V, -20 C
xp1 mid in vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xn1 mid in vss vss sg13_lv_nmos w=0.15u l=0.5u
xp2 out mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends timing_delay

.subckt timing_inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends timing_inv

.subckt timing_nand2 a b out vdd vss
xpa out a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpb out b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xna out a mid vss sg13_lv_nmos w=0.5u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends timing_nand2

.subckt timing_nand3 a b c out vdd vss
xpa out a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpb out b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpc out c vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xna out a mid1 vss sg13_lv_nmos w=0.7u l=0.13u
xnb mid1 b mid2 vss sg13_lv_nmos w=0.7u l=0.13u
xnc mid2 c vss vss sg13_lv_nmos w=0.7u l=0.13u
.ends timing_nand3

.subckt timing_nor2 a b out vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb out b mid vdd sg13_lv_pmos w=1u l=0.13u
xna out a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb out b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends timing_nor2

* inverting driver for a global line, about 100 fF of gates and wire
.subckt timing_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xn out in vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends timing_driver

.subckt timing clk rst_n rd wr sae pch_n wl_en boost wd_en sae_start le vdd vss

* start delay, longer than flop clock-to-output plus predecode
xd1 clk c1 vdd vss timing_delay
xd2 c1 clk_late vdd vss timing_delay

* start pulse, only for a read or a write
xpw1 clk_late p0 vdd vss timing_delay
xpw2 p0 p1 vdd vss timing_delay
xpw3 p1 p2 vdd vss timing_inv
xnacc rd wr idle vdd vss timing_nor2
xacc idle access vdd vss timing_inv
xset clk_late p2 access set_n vdd vss timing_nand3

* access latch; reset ends the access at once
xlatch set_n active_n active vdd vss timing_nand2
xlatchb active done_n rst_n active_n vdd vss timing_nand3
xab1 active active_b vdd vss timing_inv
xab2 active_b act vdd vss timing_inv
xwlg act rst_n wl_en_n vdd vss timing_nand2
xwl wl_en_n wl_en vdd vss timing_driver

* read end: latches close first, then the wordline and sense enable fall
* the latches open with the sense start, because they ignore an amplifier whose outputs are both high
xs1 sae s1 vdd vss timing_delay
xs2 s1 close vdd vss timing_delay
xclosen close close_n vdd vss timing_inv
xleg sae_start close_n le_n vdd vss timing_nand2
xle le_n le vdd vss timing_driver

* write end
xw1 wl_en w1 vdd vss timing_delay
xw2 w1 w2 vdd vss timing_delay
xw3 w2 w3 vdd vss timing_delay
xw4 w3 w4 vdd vss timing_delay
xw5 w4 w5 vdd vss timing_delay
xw6 w5 w6 vdd vss timing_delay
xw7 w6 w7 vdd vss timing_delay
xw8 w7 w8 vdd vss timing_delay
xw9 w8 w9 vdd vss timing_delay
xw10 w9 write_late vdd vss timing_delay
xwdone write_late wr write_done_n vdd vss timing_nand2
xwdonei write_done_n write_done vdd vss timing_inv
xdone close write_done done_n vdd vss timing_nor2

* sense start and write enable
xsg act rst_n rd sae_start_n vdd vss timing_nand3
xsi sae_start_n sae_start vdd vss timing_driver
xwdg act rst_n wr wd_en_n vdd vss timing_nand3
xwd wd_en_n wd_en vdd vss timing_driver

* boost after the wordline has risen and nwl reached ground
xb1 wl_en b1 vdd vss timing_delay
xb2 b1 boost_late vdd vss timing_delay
xbg wl_en boost_late boost_n vdd vss timing_nand2
xbd boost_n boost vdd vss timing_driver

* precharge off with the access, back on once every wordline is low
* the wordline falls about 1.3 ns after wl_en at ss, after its nwl has returned
xpc1 wl_en pc1 vdd vss timing_delay
xpc2 pc1 pc2 vdd vss timing_delay
xpc3 pc2 pc3 vdd vss timing_delay
xpc4 pc3 pc4 vdd vss timing_delay
xpc5 pc4 pc5 vdd vss timing_delay
xpc6 pc5 pc6 vdd vss timing_delay
xpc7 pc6 pc7 vdd vss timing_delay
xpc8 pc7 pc8 vdd vss timing_delay
xpc9 pc8 pc9 vdd vss timing_delay
xpc10 pc9 wordline_low vdd vss timing_delay
xpcg act wordline_low precharge vdd vss timing_nor2
xpcd precharge pch_n vdd vss timing_driver
.ends timing
