* self-timed access control

.subckt timing_inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends timing_inv

.subckt timing_small in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends timing_small

* rising edge delayed, falling edge passed at once
* a long nmos with its gate on vdd limits the discharge of mid, so no delay gate toggles
.subckt timing_slow in out vdd vss
xp mid in vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn mid in tail vss sg13_lv_nmos w=0.15u l=0.13u
xlimit tail vdd vss vss sg13_lv_nmos w=0.15u l=2u
xpout out mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnout out mid vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends timing_slow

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

* enable path, one stage from the replica to the row gates
* the end input's wide pmos charges the driver quickly at the end of a read
.subckt timing_enable_nand3 a b end out vdd vss
xpa out a vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xpb out b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xpend out end vdd vdd sg13_lv_pmos w=3u l=0.13u ; wl_en falls 0.17 ns sooner at ss and rises 6 ps later
xna out a mid1 vss sg13_lv_nmos w=2.4u l=0.13u
xnb mid1 b mid2 vss sg13_lv_nmos w=2.4u l=0.13u
xnend mid2 end vss vss sg13_lv_nmos w=2.4u l=0.13u
.ends timing_enable_nand3

* read end, nor of the end of the access and sae
.subckt timing_end_nor2 done sae out vdd vss
xpdone mid done vdd vdd sg13_lv_pmos w=1u l=0.13u
xpsae out sae mid vdd sg13_lv_pmos w=1u l=0.13u
xndone out done vss vss sg13_lv_nmos w=0.3u l=0.13u
xnsae out sae vss vss sg13_lv_nmos w=1u l=0.13u ; pulls the enable gate's wide end input down
.ends timing_end_nor2

* restore of the amplifier nodes, off from the sense start of a read until sae has fallen
.subckt timing_oai21 a1 a2 b out vdd vss
xpa1 mid a1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpa2 out a2 mid vdd sg13_lv_pmos w=1u l=0.13u
xpb out b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; reset restores at once
xna1 out a1 low vss sg13_lv_nmos w=0.6u l=0.13u
xna2 out a2 low vss sg13_lv_nmos w=0.6u l=0.13u
xnb low b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends timing_oai21

* wd_en driver, scaled with the write drivers' load so that the write end keeps its timing
.subckt timing_write_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.7u l=0.13u
.ends timing_write_driver

.subckt timing_fast_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn out in vss vss sg13_lv_nmos w=3u l=0.13u ng=2
.ends timing_fast_driver

.subckt timing clk rst_n rd wr sae pch_n wl_en boost wd_en sae_start develop_n restore_n vdd vss

* edge pulse
xe1 clk e1 vdd vss timing_small
xe2 e1 e2 vdd vss timing_small
xe3 e2 e3 vdd vss timing_small
xe4 e3 e4 vdd vss timing_small
xe5 e4 edge_n vdd vss timing_small
xset clk edge_n set_n vdd vss timing_nand2

* access latch, set on every edge; reset, the end of the access or an idle cycle clears it
xlatch set_n active_n active vdd vss timing_nand2
xlatchb active done_n rst_n active_n vdd vss timing_nand3
xab1 active active_b vdd vss timing_inv
xab2 active_b act vdd vss timing_inv

* replica of the address path: flop clock to output, then the predecoder gate with its line
* the enable waits for it, so a row gate never sees the old and the new address together
xr1 active r1 vdd vss timing_small
xr2 r1 r2 vdd vss timing_small
xr3 r2 r3 vdd vss timing_small
xr4 r3 r4 vdd vss timing_small
xnacc rd wr idle vdd vss timing_nor2
* ready is r4 and (rd or wr) in one gate, so a falling rd or wr reaches ready_n straight from the
* register and holds it high before r4 rises on a cycle with ce low
xpx ready_n r4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; as the predecoder gate
xprd ready_p rd vdd vdd sg13_lv_pmos w=1u l=0.13u ; two in series, each twice xpx
xpwr ready_n wr ready_p vdd sg13_lv_pmos w=1u l=0.13u ; as xprd
xnx ready_n r4 ready_mid vss sg13_lv_nmos w=0.8u l=0.13u
xnrd ready_mid rd vss vss sg13_lv_nmos w=0.8u l=0.13u ; either input completes the stack, as xnx
xnwr ready_mid wr vss vss sg13_lv_nmos w=0.8u l=0.13u ; as xnrd
xpready ready ready_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xnready ready ready_n vss vss sg13_lv_nmos w=1.2u l=0.13u
cready ready vss 5f ; predecode line
* the idle-cycle end waits two more stages, so that on an access after an idle cycle idle has
* fallen before the end can fire
xr5 r4 r5 vdd vss timing_small
xr6 r5 r6 vdd vss timing_small
xskip r6 idle idle_end_n vdd vss timing_nand2

* wordline enable, boost and sense start
* the end of the access drops wl_en directly, and reset through the latch; a read drops it at sae,
* because the isolation devices have cut the amplifiers from the bitlines by then, so WL and NWL
* end while the amplifiers resolve and the read bitline swings little more than the sensed split
xwlend done sae wl_done_n vdd vss timing_end_nor2
xwlg ready act wl_done_n wl_en_n vdd vss timing_enable_nand3
xwl wl_en_n wl_en vdd vss timing_fast_driver
xbg wl_en boost_n vdd vss timing_inv
xbd boost_n boost vdd vss timing_driver
xsg ready act rd sae_start_n vdd vss timing_nand3
xsi sae_start_n sae_start vdd vss timing_driver
xwdg ready act wr wd_en_n vdd vss timing_nand3
xwd wd_en_n wd_en vdd vss timing_write_driver

* read window and restore of the amplifier nodes
* the isolation devices conduct only while develop_n is low, and the restore waits for sae to fall,
* so it never fights the tails; reset restores directly
xdevelop sae_start develop_n vdd vss timing_driver
xrestore sae_start sae rst_n restore vdd vss timing_oai21
xrestored restore restore_n vdd vss timing_driver

* read end, once the amplifiers have split and set the output latches
xs1 sae s1 vdd vss timing_small
xs2 s1 s2 vdd vss timing_small
xs3 s2 s3 vdd vss timing_small
xs4 s3 s4 vdd vss timing_small
xs5 s4 close_n vdd vss timing_small

* write end, from the write enable alone
xw1 wd_en w1 vdd vss timing_slow
xw2 w1 w2 vdd vss timing_slow
xw3 w2 w3 vdd vss timing_slow
xw4 w3 w4 vdd vss timing_slow
xw5 w4 write_late vdd vss timing_slow
xwdone write_late write_done_n vdd vss timing_small

* end of the access
xdone close_n write_done_n idle_end_n done vdd vss timing_nand3
xdonei done done_n vdd vss timing_inv

* precharge off with the access, back on once every wordline is low
* WL falls about 0.7 ns after wl_en at ss, so four stages wait for it
xpc1 wl_en_n pc1 vdd vss timing_slow
xpc2 pc1 pc2 vdd vss timing_slow
xpc3 pc2 pc3 vdd vss timing_slow
xpc4 pc3 quiet vdd vss timing_slow
xpcg active_b quiet precharge_n vdd vss timing_nand2
xpci precharge_n precharge vdd vss timing_inv
xpcd precharge pch_n vdd vss timing_driver
.ends timing
