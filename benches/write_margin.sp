write trip margin of one bit cell at the bootstrapped nwl level

* starting nwl level, replaced by the level the driver reaches
.param vnwl={-0.23*vdd}
.csparam vdd_level={vdd}

* supplies
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* stage 1 finds the nwl level; alterparam and reset rebuild the deck for stage 2 without the
* driver and its row, so that each later point evaluates the cell under test alone
* against the same deck with the row kept through the ramp, samples 1 to 4 at ss, -20 C gave the
* same margins but one, 1.3 mV lower, one step of the ramp; 2.3 s a run against 4.6 s (signoff sim
* write_margin --corner ss --samples 4)
.param stage=1
.if (stage == 1)

* one read access on a wordline driver with its row: sel at 1 ns, kick at 1.3 ns
vsel sel_in 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
vboost boost_in 0 pwl(0 0 1.3n 0 1.35n {vdd} 4n {vdd} 4.05n 0)
xbuf_sel sel sel_in vdd_bench 0 sg13g2_buf_2
xbuf_boost boost boost_in vdd_bench 0 sg13g2_buf_2
xdriver sel boost wl_row nwl_row vdd 0 wordline_driver
vrow_bl row_bl 0 {vdd}
vrow_blb row_blb 0 {vdd}
xrow0 row_bl row_blb wl_row nwl_row vdd 0 bitcell
xrow1 row_bl row_blb wl_row nwl_row vdd 0 bitcell
xrow2 row_bl row_blb wl_row nwl_row vdd 0 bitcell
xrow3 row_bl row_blb wl_row nwl_row vdd 0 bitcell
xrow4 row_bl row_blb wl_row nwl_row vdd 0 bitcell
xrow5 row_bl row_blb wl_row nwl_row vdd 0 bitcell
xrow6 row_bl row_blb wl_row nwl_row vdd 0 bitcell
xrow7 row_bl row_blb wl_row nwl_row vdd 0 bitcell
xrow8 row_bl row_blb wl_row nwl_row vdd 0 bitcell
xrow9 row_bl row_blb wl_row nwl_row vdd 0 bitcell
xrow10 row_bl row_blb wl_row nwl_row vdd 0 bitcell
xrow11 row_bl row_blb wl_row nwl_row vdd 0 bitcell
xrow12 row_bl row_blb wl_row nwl_row vdd 0 bitcell
xrow13 row_bl row_blb wl_row nwl_row vdd 0 bitcell
xrow14 row_bl row_blb wl_row nwl_row vdd 0 bitcell
xrow15 row_bl row_blb wl_row nwl_row vdd 0 bitcell
* row wire, the largest of the extracted array
.include $ROOT/benches/line_wire.inc
cwl_row wl_row 0 {wl_wire}
cnwl_row nwl_row 0 {nwl_wire}
.ic v(xrow0.q)={vdd} v(xrow0.qb)=0 v(xrow1.q)=0 v(xrow1.qb)={vdd}
.ic v(xrow2.q)={vdd} v(xrow2.qb)=0 v(xrow3.q)=0 v(xrow3.qb)={vdd}
.ic v(xrow4.q)={vdd} v(xrow4.qb)=0 v(xrow5.q)=0 v(xrow5.qb)={vdd}
.ic v(xrow6.q)={vdd} v(xrow6.qb)=0 v(xrow7.q)=0 v(xrow7.qb)={vdd}
.ic v(xrow8.q)={vdd} v(xrow8.qb)=0 v(xrow9.q)=0 v(xrow9.qb)={vdd}
.ic v(xrow10.q)={vdd} v(xrow10.qb)=0 v(xrow11.q)=0 v(xrow11.qb)={vdd}
.ic v(xrow12.q)={vdd} v(xrow12.qb)=0 v(xrow13.q)=0 v(xrow13.qb)={vdd}
.ic v(xrow14.q)={vdd} v(xrow14.qb)=0 v(xrow15.q)=0 v(xrow15.qb)={vdd}
.endif

* cell under test storing 1 on the bl side, wl high; bl swept down from vdd
vbl bl 0 pwl(0 {vdd} 10n {vdd} 210n 0)
vblb blb 0 {vdd}
vwl wl 0 {vdd}
vnwl nwl 0 {vnwl}
xcell bl blb wl nwl vdd 0 bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* a truncation tolerance seven times tighter than ngspice's default (trtol 1 against 7) lets the
* kick's step grow to 10 ps; against a fixed 5 ps step the NWL level moves by 0.2 mV and the write
* margin not at all (ss, -20 C, samples 1 and 2)
.option trtol=1
.control
set num_threads=1

save v(nwl_row)
* the deepest point came between 1.91 and 2.20 ns in all 480 snm and write-margin runs of the CI
* run of 4dd1eb9, so the transient stops at 3 ns, before the access ends at 4 ns
tran 5p 3n 0 10p
meas tran nwl_level_v min v(nwl_row) from=1n to=3n
if nwl_level_v > -0.1
  echo "write_margin: nwl only reached $&nwl_level_v V"
  quit 1
end
alterparam vnwl=$&nwl_level_v
alterparam stage=2
reset

* a slow ramp rather than a dc sweep, because the operating point ignores a nodeset on the cell
save v(xcell.q) v(xcell.qb) v(bl) v(nwl)
tran 0.5n 210n
meas tran nwl_used_v find v(nwl) at=0

* the highest bl level with q below qb; zero if the cell never flips, or if it no longer holds
* its 1 when the ramp starts, since a cell that flips with both bitlines at vdd has no margin
let flipped = v(xcell.q) lt v(xcell.qb)
meas tran q_at_ramp find v(xcell.q) at=10n
meas tran qb_at_ramp find v(xcell.qb) at=10n
let held = q_at_ramp gt qb_at_ramp
if held = 0
  echo "write_margin: the cell lost its 1 before the ramp"
end
let write_margin_mv = vecmax(flipped * v(bl)) * held * 1000
echo "write_margin_mv = $&write_margin_mv"
.endc

.end
