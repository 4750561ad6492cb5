nwl bootstrap: one row written and read

* boost rises this long after wl_en; the driver itself holds the kick until nwl has settled at 0 V
.param gap=0.1n

* supplies
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* address 0: the row is written with 0s at 1 ns and read at 6 ns, then written with 1s at 11 ns
* and read at 16 ns
* two aborted accesses follow: a write of 0s whose sel falls about 0.3 ns after the kick at ss, 1.08 V,
* -20 C (later at every other corner), and a read whose boost stays low, so that sel falls before the kick
va a_in 0 0
vwl_en wl_en_in 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 9n {vdd} 9.05n 0
+ 11n 0 11.05n {vdd} 14n {vdd} 14.05n 0 16n 0 16.05n {vdd} 19n {vdd} 19.05n 0
+ 20.6n 0 20.65n {vdd} 21.7n {vdd} 21.75n 0 22.9n 0 22.95n {vdd} 23.9n {vdd} 23.95n 0)
vboost boost_in 0 pwl(0 0 {1n+gap} 0 {1.05n+gap} {vdd} 4n {vdd} 4.05n 0 {6n+gap} 0 {6.05n+gap} {vdd} 9n {vdd} 9.05n 0
+ {11n+gap} 0 {11.05n+gap} {vdd} 14n {vdd} 14.05n 0 {16n+gap} 0 {16.05n+gap} {vdd} 19n {vdd} 19.05n 0
+ {20.6n+gap} 0 {20.65n+gap} {vdd} 21.7n {vdd} 21.75n 0)
vwd_en wd_en_in 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0 20.6n 0 20.65n {vdd} 21.7n {vdd} 21.75n 0)
vwdb_en wdb_en_in 0 pwl(0 0 11n 0 11.05n {vdd} 14n {vdd} 14.05n 0)
vpch pch_in 0 pwl(0 0 0.8n 0 0.85n {vdd} 4.6n {vdd} 4.65n 0 5.8n 0 5.85n {vdd} 9.6n {vdd} 9.65n 0
+ 10.8n 0 10.85n {vdd} 14.6n {vdd} 14.65n 0 15.8n 0 15.85n {vdd} 19.6n {vdd} 19.65n 0
+ 20.4n 0 20.45n {vdd} 22.3n {vdd} 22.35n 0 22.7n 0 22.75n {vdd} 24.5n {vdd} 24.55n 0)
vpch_held pch_held_in 0 pwl(0 0 0.8n 0 0.85n {vdd} 4.6n {vdd} 4.65n 0 10.8n 0 10.85n {vdd} 14.6n {vdd} 14.65n 0
+ 20.4n 0 20.45n {vdd} 22.3n {vdd} 22.35n 0 22.7n 0 22.75n {vdd} 24.5n {vdd} 24.55n 0)

* bench drivers
xbuf_a a a_in vdd_bench 0 sg13g2_buf_2
xbuf_wl_en wl_en wl_en_in vdd_bench 0 sg13g2_buf_2
xbuf_boost boost boost_in vdd_bench 0 sg13g2_buf_2
xbuf_wd_en wd_en wd_en_in vdd_bench 0 sg13g2_buf_2
xbuf_wdb_en wdb_en wdb_en_in vdd_bench 0 sg13g2_buf_2
xbuf_pch pch_n pch_in vdd_bench 0 sg13g2_buf_2
xbuf_pch_held pch_held_n pch_held_in vdd_bench 0 sg13g2_buf_2

* decoder and the selected row
xdecoder a a a a wl_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 decoder
xdriver sel0 boost wl nwl vdd 0 wordline_driver

* row wire from the extracted array (make wire-caps on the drawn array), lumped to ground
cwl wl 0 24f
cnwl nwl 0 30f

* unselected rows: with sel low the global boost reaches only each row's boost gate, and every
* other node of the row stays at its rail, so the row's boost gate stands in for the row; against
* fifteen whole idle rows every figure of the bench came out the same to the printed digit at ss and
* ff, both supplies and both temperatures (signoff sim nwl --corner ss, and --corner ff), at about
* 25 s a run against 60 to 75 s
.subckt idle_row sel boost vdd vss
xboost sel boost boost_row vdd vss wordline_boost_gate
.ends idle_row
xrow1 sel1 boost vdd 0 idle_row
xrow2 sel2 boost vdd 0 idle_row
xrow3 sel3 boost vdd 0 idle_row
xrow4 sel4 boost vdd 0 idle_row
xrow5 sel5 boost vdd 0 idle_row
xrow6 sel6 boost vdd 0 idle_row
xrow7 sel7 boost vdd 0 idle_row
xrow8 sel8 boost vdd 0 idle_row
xrow9 sel9 boost vdd 0 idle_row
xrow10 sel10 boost vdd 0 idle_row
xrow11 sel11 boost vdd 0 idle_row
xrow12 sel12 boost vdd 0 idle_row
xrow13 sel13 boost vdd 0 idle_row
xrow14 sel14 boost vdd 0 idle_row
xrow15 sel15 boost vdd 0 idle_row

* bitline pair with its load, precharge and write pull-downs
* 38 fF: 16 cells and the column devices, and 14.7 fF of extracted wire
.subckt bitline_pair bl blb pch_n wd_en wdb_en vdd vss
cbl bl vss 38f
cblb blb vss 38f
xpbl bl pch_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xpblb blb pch_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xnbl bl wd_en vss vss sg13_lv_nmos w=2u l=0.13u
xnblb blb wdb_en vss vss sg13_lv_nmos w=2u l=0.13u
.ends bitline_pair

* column 0 stays precharged through both reads, and its cell draws through ammeters
xcolumn0 bl0 blb0 pch_held_n wd_en wdb_en vdd 0 bitline_pair
vread bl0 bl0_cell 0
vreadb blb0 blb0_cell 0
xcell0 bl0_cell blb0_cell wl nwl vdd 0 bitcell

xcolumn1 bl1 blb1 pch_n wd_en wdb_en vdd 0 bitline_pair
xcolumn2 bl2 blb2 pch_n wd_en wdb_en vdd 0 bitline_pair
xcolumn3 bl3 blb3 pch_n wd_en wdb_en vdd 0 bitline_pair
xcolumn4 bl4 blb4 pch_n wd_en wdb_en vdd 0 bitline_pair
xcolumn5 bl5 blb5 pch_n wd_en wdb_en vdd 0 bitline_pair
xcolumn6 bl6 blb6 pch_n wd_en wdb_en vdd 0 bitline_pair
xcolumn7 bl7 blb7 pch_n wd_en wdb_en vdd 0 bitline_pair
xcolumn8 bl8 blb8 pch_n wd_en wdb_en vdd 0 bitline_pair
xcolumn9 bl9 blb9 pch_n wd_en wdb_en vdd 0 bitline_pair
xcolumn10 bl10 blb10 pch_n wd_en wdb_en vdd 0 bitline_pair
xcolumn11 bl11 blb11 pch_n wd_en wdb_en vdd 0 bitline_pair
xcolumn12 bl12 blb12 pch_n wd_en wdb_en vdd 0 bitline_pair
xcolumn13 bl13 blb13 pch_n wd_en wdb_en vdd 0 bitline_pair
xcolumn14 bl14 blb14 pch_n wd_en wdb_en vdd 0 bitline_pair
xcolumn15 bl15 blb15 pch_n wd_en wdb_en vdd 0 bitline_pair
xcell1 bl1 blb1 wl nwl vdd 0 bitcell
xcell2 bl2 blb2 wl nwl vdd 0 bitcell
xcell3 bl3 blb3 wl nwl vdd 0 bitcell
xcell4 bl4 blb4 wl nwl vdd 0 bitcell
xcell5 bl5 blb5 wl nwl vdd 0 bitcell
xcell6 bl6 blb6 wl nwl vdd 0 bitcell
xcell7 bl7 blb7 wl nwl vdd 0 bitcell
xcell8 bl8 blb8 wl nwl vdd 0 bitcell
xcell9 bl9 blb9 wl nwl vdd 0 bitcell
xcell10 bl10 blb10 wl nwl vdd 0 bitcell
xcell11 bl11 blb11 wl nwl vdd 0 bitcell
xcell12 bl12 blb12 wl nwl vdd 0 bitcell
xcell13 bl13 blb13 wl nwl vdd 0 bitcell
xcell14 bl14 blb14 wl nwl vdd 0 bitcell
xcell15 bl15 blb15 wl nwl vdd 0 bitcell

* every cell starts storing 1, and each write flips the whole row
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcell15.q)={vdd} v(xcell15.qb)=0

* a truncation tolerance seven times tighter than ngspice's default (trtol 1 against 7) lets the
* step grow to 10 ps away from the kicks; against a 5 ps limit the oxide and the NWL level move by
* under 0.7 mV and the read current by 0.25 % (ss, 1.32 V and 1.08 V with the MIM low, -20 C), at
* 70 to 100 s a run against about 110 s; adding chgtol 1e-16 doubled the run time at every limit from 5 to 40 ps
* KLU, as in the macro benches: with the default solver the gmin and source stepping fail on this
* deck and leave the start to a transient operating point
.option trtol=1
.options klu
.control
set num_threads=1
save v(nwl) v(vdd) v(wl) v(sel0) v(xdriver.pull_up_n) i(vread) i(vreadb)
+ v(xcell0.q) v(xcell1.q) v(xcell2.q) v(xcell3.q) v(xcell4.q) v(xcell5.q) v(xcell6.q) v(xcell7.q)
+ v(xcell8.q) v(xcell9.q) v(xcell10.q) v(xcell11.q) v(xcell12.q) v(xcell13.q) v(xcell14.q) v(xcell15.q)
+ v(xcell0.qb) v(xcell1.qb) v(xcell2.qb) v(xcell3.qb) v(xcell4.qb) v(xcell5.qb) v(xcell6.qb) v(xcell7.qb)
+ v(xcell8.qb) v(xcell9.qb) v(xcell10.qb) v(xcell11.qb) v(xcell12.qb) v(xcell13.qb) v(xcell14.qb) v(xcell15.qb)
tran 5p 25.1n 0 10p

* the level is the worst of the three kicked accesses: the row read holding 0s, holding 1s, and the
* write aborted after its kick
meas tran nwl_min_zeros min v(nwl) from=0 to=10n
meas tran nwl_min_ones min v(nwl) from=10n to=20.5n
meas tran nwl_min_abort min v(nwl) from=20.5n to=22.8n
let nwl_min_v = (nwl_min_zeros + nwl_min_ones + abs(nwl_min_zeros - nwl_min_ones)) / 2
let nwl_min_v = (nwl_min_v + nwl_min_abort + abs(nwl_min_v - nwl_min_abort)) / 2
echo "nwl_min_v = $&nwl_min_v"

* gate oxide on the nwl-gated pmos devices (gate to well at vdd, or to a storage node) and on the nwl pull-up (gate to drain)
let oxide = v(vdd) - v(nwl)
foreach node xdriver.pull_up_n xcell0.q xcell1.q xcell2.q xcell3.q xcell4.q xcell5.q xcell6.q xcell7.q xcell8.q xcell9.q xcell10.q xcell11.q xcell12.q xcell13.q xcell14.q xcell15.q xcell0.qb xcell1.qb xcell2.qb xcell3.qb xcell4.qb xcell5.qb xcell6.qb xcell7.qb xcell8.qb xcell9.qb xcell10.qb xcell11.qb xcell12.qb xcell13.qb xcell14.qb xcell15.qb
  let across = v($node) - v(nwl)
  let oxide = (oxide + across + abs(oxide - across)) / 2
end
meas tran oxide_zeros max oxide from=0 to=10n
meas tran oxide_ones max oxide from=10n to=20.5n
meas tran oxide_aborts max oxide from=20.5n to=25.1n
let oxide_max_v = (oxide_zeros + oxide_ones + abs(oxide_zeros - oxide_ones)) / 2
let oxide_max_v = (oxide_max_v + oxide_aborts + abs(oxide_max_v - oxide_aborts)) / 2
echo "oxide_max_v = $&oxide_max_v"

* read current of cell 0 over 1 ns from each read kick, from bl0 with 0 stored and from blb0 with 1
* the kick is timed on nwl, because the plate dips when nwl is pulled down and can cross vdd/2 early
meas tran kick_zeros when v(nwl)=-0.1 fall=1 td=6n
let end_zeros = kick_zeros + 1n
meas tran current_zeros avg i(vread) from=$&kick_zeros to=$&end_zeros
meas tran kick_ones when v(nwl)=-0.1 fall=1 td=16n
let end_ones = kick_ones + 1n
meas tran current_ones avg i(vreadb) from=$&kick_ones to=$&end_ones
let read_current_ua = 1e6 * (current_zeros + current_ones - abs(current_zeros - current_ones)) / 2
echo "read_current_ua = $&read_current_ua"

* ends of the access: sel to WL falling, and nwl as WL passes vdd/2 falling, for the read holding 1s,
* the abort after the kick and the abort before it; a kicked nwl left floating would read below 0 V
let half = v(vdd)[0] / 2
meas tran sel_end_read when v(sel0)=$&half fall=1 td=18n
meas tran wl_end_read when v(wl)=$&half fall=1 td=18n
meas tran nwl_end_read find v(nwl) at=$&wl_end_read
meas tran kick_abort when v(nwl)=-0.1 fall=1 td=20.5n
meas tran sel_end_abort when v(sel0)=$&half fall=1 td=20.5n
meas tran wl_end_abort when v(wl)=$&half fall=1 td=20.5n
meas tran nwl_end_abort find v(nwl) at=$&wl_end_abort
meas tran sel_end_early when v(sel0)=$&half fall=1 td=22.8n
meas tran wl_end_early when v(wl)=$&half fall=1 td=22.8n
meas tran nwl_end_early find v(nwl) at=$&wl_end_early
meas tran nwl_min_early_v min v(nwl) from=22.8n to=25.1n
let wl_lag_read_ns = 1e9 * (wl_end_read - sel_end_read)
let wl_lag_abort_ns = 1e9 * (wl_end_abort - sel_end_abort)
let wl_lag_early_ns = 1e9 * (wl_end_early - sel_end_early)
let abort_after_kick_ns = 1e9 * (sel_end_abort - kick_abort)
echo "wl_lag_read_ns = $&wl_lag_read_ns"
echo "wl_lag_abort_ns = $&wl_lag_abort_ns"
echo "wl_lag_early_ns = $&wl_lag_early_ns"
echo "abort_after_kick_ns = $&abort_after_kick_ns"
.endc

.end
