read static noise margin of one bit cell at the bootstrapped nwl level

* starting nwl level, replaced by the level the driver reaches
.param vnwl={-0.23*vdd}
.csparam vdd_level={vdd}

* supplies
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* stage 1 finds the nwl level; alterparam and reset rebuild the deck for stage 2 without the
* driver and its row, so that each later point evaluates the cell under test alone
* against the same deck with the row kept through the sweeps, samples 1 to 4 at ss, -20 C moved by
* under 0.1 mV, at 2.4 s a run against 3.9 s (signoff sim snm --corner ss --samples 4)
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

* cell under test, wl high and nwl at the level found below
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
vnwl nwl 0 {vnwl}
xcell bl blb wl nwl vdd 0 bitcell

* the forcing resistors are switched by alter, so that both curves come from one instance
vforce force 0 0
rforce_q xcell.q force 1m
rforce_qb xcell.qb force 1e15

* a 1 Tohm shunt on every node lets the dc sweeps converge where the row's inner access nodes
* float; it moves the snm by under 1 mV (fs, -20 C, sample 1)
.options rshunt=1e12

* a truncation tolerance seven times tighter than ngspice's default (trtol 1 against 7) lets the
* kick's step grow to 10 ps; against a fixed 5 ps step the NWL level moves by 0.2 mV and the snm
* by 0.1 mV (ss, -20 C, samples 1 and 2)
.option trtol=1
.control
set num_threads=1

save v(nwl_row)
* the deepest point came between 1.91 and 2.20 ns in all 480 snm and write-margin runs of the CI
* run of 4dd1eb9, so the transient stops at 3 ns, before the access ends at 4 ns
tran 5p 3n 0 10p
meas tran nwl_level_v min v(nwl_row) from=1n to=3n
if nwl_level_v > -0.1
  echo "snm: nwl only reached $&nwl_level_v V"
  quit 1
end
alterparam vnwl=$&nwl_level_v
alterparam stage=2
reset

* sweep limits as shell variables, which outlive the plot they were computed in
let step = vdd_level / 240
set sweep_end = $&vdd_level
set sweep_step = $&step
set wr_singlescale
save v(xcell.q) v(xcell.qb) v(nwl)
dc vforce 0 $sweep_end $sweep_step
meas dc nwl_used_v find v(nwl) at=0
wrdata snm_force_q.txt v(xcell.qb)

alter rforce_q resistance=1e15
alter rforce_qb resistance=1m
dc vforce 0 $sweep_end $sweep_step
wrdata snm_force_qb.txt v(xcell.q)
.endc

.end
