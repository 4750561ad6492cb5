standby leakage of the 10t array against a 6t array of equal device sizes

* 10t array: wl low, nwl high, bitlines precharged
vdd vdd 0 {vdd}
vbitlines bitlines 0 {vdd}
vnwl nwl_high 0 {vdd}
vwl wl_low 0 0
xarray
+ bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines
+ bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines
+ wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low
+ nwl_high nwl_high nwl_high nwl_high nwl_high nwl_high nwl_high nwl_high nwl_high nwl_high nwl_high nwl_high nwl_high nwl_high nwl_high nwl_high
+ vdd 0 array

* 6t array on its own sources
.include $ROOT/benches/reference_6t.sp
.include $ROOT/benches/array_6t.sp
vdd_ref vdd_ref 0 {vdd}
vbitlines_ref bitlines_ref 0 {vdd}
vwl_ref wl_low_ref 0 0
xref
+ bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref
+ bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref bitlines_ref
+ wl_low_ref wl_low_ref wl_low_ref wl_low_ref wl_low_ref wl_low_ref wl_low_ref wl_low_ref wl_low_ref wl_low_ref wl_low_ref wl_low_ref wl_low_ref wl_low_ref wl_low_ref wl_low_ref
+ vdd_ref 0 array_6t

.control
set num_threads=1
save i(vdd) i(vbitlines) i(vnwl) i(vdd_ref) i(vbitlines_ref)
tran 1n 400n

* average over the last 200 ns; every source sits at vdd, so its drawn current is -i
meas tran supply avg i(vdd) from=200n to=400n
meas tran bitline avg i(vbitlines) from=200n to=400n
meas tran nwl avg i(vnwl) from=200n to=400n
meas tran supply_ref avg i(vdd_ref) from=200n to=400n
meas tran bitline_ref avg i(vbitlines_ref) from=200n to=400n
let leak_10t = -(supply + bitline + nwl)
let leak_6t = -(supply_ref + bitline_ref)
let leak_per_bit_na = leak_10t / 256 * 1e9
let leak_6t_per_bit_na = leak_6t / 256 * 1e9
let leak_ratio_6t_pct = 100 * leak_10t / leak_6t
echo "leak_per_bit_na = $&leak_per_bit_na"
echo "leak_6t_per_bit_na = $&leak_6t_per_bit_na"
echo "leak_ratio_6t_pct = $&leak_ratio_6t_pct"
.endc

* checkerboard in both arrays, written by python3 cells/array.py ic --prefix xarray (and xref) --words 0x5555,0xaaaa,0x5555,0xaaaa,0x5555,0xaaaa,0x5555,0xaaaa,0x5555,0xaaaa,0x5555,0xaaaa,0x5555,0xaaaa,0x5555,0xaaaa
.ic v(xarray.xr0c0.q)={vdd} v(xarray.xr0c0.qb)=0
.ic v(xarray.xr0c1.q)=0 v(xarray.xr0c1.qb)={vdd}
.ic v(xarray.xr0c2.q)={vdd} v(xarray.xr0c2.qb)=0
.ic v(xarray.xr0c3.q)=0 v(xarray.xr0c3.qb)={vdd}
.ic v(xarray.xr0c4.q)={vdd} v(xarray.xr0c4.qb)=0
.ic v(xarray.xr0c5.q)=0 v(xarray.xr0c5.qb)={vdd}
.ic v(xarray.xr0c6.q)={vdd} v(xarray.xr0c6.qb)=0
.ic v(xarray.xr0c7.q)=0 v(xarray.xr0c7.qb)={vdd}
.ic v(xarray.xr0c8.q)={vdd} v(xarray.xr0c8.qb)=0
.ic v(xarray.xr0c9.q)=0 v(xarray.xr0c9.qb)={vdd}
.ic v(xarray.xr0c10.q)={vdd} v(xarray.xr0c10.qb)=0
.ic v(xarray.xr0c11.q)=0 v(xarray.xr0c11.qb)={vdd}
.ic v(xarray.xr0c12.q)={vdd} v(xarray.xr0c12.qb)=0
.ic v(xarray.xr0c13.q)=0 v(xarray.xr0c13.qb)={vdd}
.ic v(xarray.xr0c14.q)={vdd} v(xarray.xr0c14.qb)=0
.ic v(xarray.xr0c15.q)=0 v(xarray.xr0c15.qb)={vdd}
.ic v(xarray.xr1c0.q)=0 v(xarray.xr1c0.qb)={vdd}
.ic v(xarray.xr1c1.q)={vdd} v(xarray.xr1c1.qb)=0
.ic v(xarray.xr1c2.q)=0 v(xarray.xr1c2.qb)={vdd}
.ic v(xarray.xr1c3.q)={vdd} v(xarray.xr1c3.qb)=0
.ic v(xarray.xr1c4.q)=0 v(xarray.xr1c4.qb)={vdd}
.ic v(xarray.xr1c5.q)={vdd} v(xarray.xr1c5.qb)=0
.ic v(xarray.xr1c6.q)=0 v(xarray.xr1c6.qb)={vdd}
.ic v(xarray.xr1c7.q)={vdd} v(xarray.xr1c7.qb)=0
.ic v(xarray.xr1c8.q)=0 v(xarray.xr1c8.qb)={vdd}
.ic v(xarray.xr1c9.q)={vdd} v(xarray.xr1c9.qb)=0
.ic v(xarray.xr1c10.q)=0 v(xarray.xr1c10.qb)={vdd}
.ic v(xarray.xr1c11.q)={vdd} v(xarray.xr1c11.qb)=0
.ic v(xarray.xr1c12.q)=0 v(xarray.xr1c12.qb)={vdd}
.ic v(xarray.xr1c13.q)={vdd} v(xarray.xr1c13.qb)=0
.ic v(xarray.xr1c14.q)=0 v(xarray.xr1c14.qb)={vdd}
.ic v(xarray.xr1c15.q)={vdd} v(xarray.xr1c15.qb)=0
.ic v(xarray.xr2c0.q)={vdd} v(xarray.xr2c0.qb)=0
.ic v(xarray.xr2c1.q)=0 v(xarray.xr2c1.qb)={vdd}
.ic v(xarray.xr2c2.q)={vdd} v(xarray.xr2c2.qb)=0
.ic v(xarray.xr2c3.q)=0 v(xarray.xr2c3.qb)={vdd}
.ic v(xarray.xr2c4.q)={vdd} v(xarray.xr2c4.qb)=0
.ic v(xarray.xr2c5.q)=0 v(xarray.xr2c5.qb)={vdd}
.ic v(xarray.xr2c6.q)={vdd} v(xarray.xr2c6.qb)=0
.ic v(xarray.xr2c7.q)=0 v(xarray.xr2c7.qb)={vdd}
.ic v(xarray.xr2c8.q)={vdd} v(xarray.xr2c8.qb)=0
.ic v(xarray.xr2c9.q)=0 v(xarray.xr2c9.qb)={vdd}
.ic v(xarray.xr2c10.q)={vdd} v(xarray.xr2c10.qb)=0
.ic v(xarray.xr2c11.q)=0 v(xarray.xr2c11.qb)={vdd}
.ic v(xarray.xr2c12.q)={vdd} v(xarray.xr2c12.qb)=0
.ic v(xarray.xr2c13.q)=0 v(xarray.xr2c13.qb)={vdd}
.ic v(xarray.xr2c14.q)={vdd} v(xarray.xr2c14.qb)=0
.ic v(xarray.xr2c15.q)=0 v(xarray.xr2c15.qb)={vdd}
.ic v(xarray.xr3c0.q)=0 v(xarray.xr3c0.qb)={vdd}
.ic v(xarray.xr3c1.q)={vdd} v(xarray.xr3c1.qb)=0
.ic v(xarray.xr3c2.q)=0 v(xarray.xr3c2.qb)={vdd}
.ic v(xarray.xr3c3.q)={vdd} v(xarray.xr3c3.qb)=0
.ic v(xarray.xr3c4.q)=0 v(xarray.xr3c4.qb)={vdd}
.ic v(xarray.xr3c5.q)={vdd} v(xarray.xr3c5.qb)=0
.ic v(xarray.xr3c6.q)=0 v(xarray.xr3c6.qb)={vdd}
.ic v(xarray.xr3c7.q)={vdd} v(xarray.xr3c7.qb)=0
.ic v(xarray.xr3c8.q)=0 v(xarray.xr3c8.qb)={vdd}
.ic v(xarray.xr3c9.q)={vdd} v(xarray.xr3c9.qb)=0
.ic v(xarray.xr3c10.q)=0 v(xarray.xr3c10.qb)={vdd}
.ic v(xarray.xr3c11.q)={vdd} v(xarray.xr3c11.qb)=0
.ic v(xarray.xr3c12.q)=0 v(xarray.xr3c12.qb)={vdd}
.ic v(xarray.xr3c13.q)={vdd} v(xarray.xr3c13.qb)=0
.ic v(xarray.xr3c14.q)=0 v(xarray.xr3c14.qb)={vdd}
.ic v(xarray.xr3c15.q)={vdd} v(xarray.xr3c15.qb)=0
.ic v(xarray.xr4c0.q)={vdd} v(xarray.xr4c0.qb)=0
.ic v(xarray.xr4c1.q)=0 v(xarray.xr4c1.qb)={vdd}
.ic v(xarray.xr4c2.q)={vdd} v(xarray.xr4c2.qb)=0
.ic v(xarray.xr4c3.q)=0 v(xarray.xr4c3.qb)={vdd}
.ic v(xarray.xr4c4.q)={vdd} v(xarray.xr4c4.qb)=0
.ic v(xarray.xr4c5.q)=0 v(xarray.xr4c5.qb)={vdd}
.ic v(xarray.xr4c6.q)={vdd} v(xarray.xr4c6.qb)=0
.ic v(xarray.xr4c7.q)=0 v(xarray.xr4c7.qb)={vdd}
.ic v(xarray.xr4c8.q)={vdd} v(xarray.xr4c8.qb)=0
.ic v(xarray.xr4c9.q)=0 v(xarray.xr4c9.qb)={vdd}
.ic v(xarray.xr4c10.q)={vdd} v(xarray.xr4c10.qb)=0
.ic v(xarray.xr4c11.q)=0 v(xarray.xr4c11.qb)={vdd}
.ic v(xarray.xr4c12.q)={vdd} v(xarray.xr4c12.qb)=0
.ic v(xarray.xr4c13.q)=0 v(xarray.xr4c13.qb)={vdd}
.ic v(xarray.xr4c14.q)={vdd} v(xarray.xr4c14.qb)=0
.ic v(xarray.xr4c15.q)=0 v(xarray.xr4c15.qb)={vdd}
.ic v(xarray.xr5c0.q)=0 v(xarray.xr5c0.qb)={vdd}
.ic v(xarray.xr5c1.q)={vdd} v(xarray.xr5c1.qb)=0
.ic v(xarray.xr5c2.q)=0 v(xarray.xr5c2.qb)={vdd}
.ic v(xarray.xr5c3.q)={vdd} v(xarray.xr5c3.qb)=0
.ic v(xarray.xr5c4.q)=0 v(xarray.xr5c4.qb)={vdd}
.ic v(xarray.xr5c5.q)={vdd} v(xarray.xr5c5.qb)=0
.ic v(xarray.xr5c6.q)=0 v(xarray.xr5c6.qb)={vdd}
.ic v(xarray.xr5c7.q)={vdd} v(xarray.xr5c7.qb)=0
.ic v(xarray.xr5c8.q)=0 v(xarray.xr5c8.qb)={vdd}
.ic v(xarray.xr5c9.q)={vdd} v(xarray.xr5c9.qb)=0
.ic v(xarray.xr5c10.q)=0 v(xarray.xr5c10.qb)={vdd}
.ic v(xarray.xr5c11.q)={vdd} v(xarray.xr5c11.qb)=0
.ic v(xarray.xr5c12.q)=0 v(xarray.xr5c12.qb)={vdd}
.ic v(xarray.xr5c13.q)={vdd} v(xarray.xr5c13.qb)=0
.ic v(xarray.xr5c14.q)=0 v(xarray.xr5c14.qb)={vdd}
.ic v(xarray.xr5c15.q)={vdd} v(xarray.xr5c15.qb)=0
.ic v(xarray.xr6c0.q)={vdd} v(xarray.xr6c0.qb)=0
.ic v(xarray.xr6c1.q)=0 v(xarray.xr6c1.qb)={vdd}
.ic v(xarray.xr6c2.q)={vdd} v(xarray.xr6c2.qb)=0
.ic v(xarray.xr6c3.q)=0 v(xarray.xr6c3.qb)={vdd}
.ic v(xarray.xr6c4.q)={vdd} v(xarray.xr6c4.qb)=0
.ic v(xarray.xr6c5.q)=0 v(xarray.xr6c5.qb)={vdd}
.ic v(xarray.xr6c6.q)={vdd} v(xarray.xr6c6.qb)=0
.ic v(xarray.xr6c7.q)=0 v(xarray.xr6c7.qb)={vdd}
.ic v(xarray.xr6c8.q)={vdd} v(xarray.xr6c8.qb)=0
.ic v(xarray.xr6c9.q)=0 v(xarray.xr6c9.qb)={vdd}
.ic v(xarray.xr6c10.q)={vdd} v(xarray.xr6c10.qb)=0
.ic v(xarray.xr6c11.q)=0 v(xarray.xr6c11.qb)={vdd}
.ic v(xarray.xr6c12.q)={vdd} v(xarray.xr6c12.qb)=0
.ic v(xarray.xr6c13.q)=0 v(xarray.xr6c13.qb)={vdd}
.ic v(xarray.xr6c14.q)={vdd} v(xarray.xr6c14.qb)=0
.ic v(xarray.xr6c15.q)=0 v(xarray.xr6c15.qb)={vdd}
.ic v(xarray.xr7c0.q)=0 v(xarray.xr7c0.qb)={vdd}
.ic v(xarray.xr7c1.q)={vdd} v(xarray.xr7c1.qb)=0
.ic v(xarray.xr7c2.q)=0 v(xarray.xr7c2.qb)={vdd}
.ic v(xarray.xr7c3.q)={vdd} v(xarray.xr7c3.qb)=0
.ic v(xarray.xr7c4.q)=0 v(xarray.xr7c4.qb)={vdd}
.ic v(xarray.xr7c5.q)={vdd} v(xarray.xr7c5.qb)=0
.ic v(xarray.xr7c6.q)=0 v(xarray.xr7c6.qb)={vdd}
.ic v(xarray.xr7c7.q)={vdd} v(xarray.xr7c7.qb)=0
.ic v(xarray.xr7c8.q)=0 v(xarray.xr7c8.qb)={vdd}
.ic v(xarray.xr7c9.q)={vdd} v(xarray.xr7c9.qb)=0
.ic v(xarray.xr7c10.q)=0 v(xarray.xr7c10.qb)={vdd}
.ic v(xarray.xr7c11.q)={vdd} v(xarray.xr7c11.qb)=0
.ic v(xarray.xr7c12.q)=0 v(xarray.xr7c12.qb)={vdd}
.ic v(xarray.xr7c13.q)={vdd} v(xarray.xr7c13.qb)=0
.ic v(xarray.xr7c14.q)=0 v(xarray.xr7c14.qb)={vdd}
.ic v(xarray.xr7c15.q)={vdd} v(xarray.xr7c15.qb)=0
.ic v(xarray.xr8c0.q)={vdd} v(xarray.xr8c0.qb)=0
.ic v(xarray.xr8c1.q)=0 v(xarray.xr8c1.qb)={vdd}
.ic v(xarray.xr8c2.q)={vdd} v(xarray.xr8c2.qb)=0
.ic v(xarray.xr8c3.q)=0 v(xarray.xr8c3.qb)={vdd}
.ic v(xarray.xr8c4.q)={vdd} v(xarray.xr8c4.qb)=0
.ic v(xarray.xr8c5.q)=0 v(xarray.xr8c5.qb)={vdd}
.ic v(xarray.xr8c6.q)={vdd} v(xarray.xr8c6.qb)=0
.ic v(xarray.xr8c7.q)=0 v(xarray.xr8c7.qb)={vdd}
.ic v(xarray.xr8c8.q)={vdd} v(xarray.xr8c8.qb)=0
.ic v(xarray.xr8c9.q)=0 v(xarray.xr8c9.qb)={vdd}
.ic v(xarray.xr8c10.q)={vdd} v(xarray.xr8c10.qb)=0
.ic v(xarray.xr8c11.q)=0 v(xarray.xr8c11.qb)={vdd}
.ic v(xarray.xr8c12.q)={vdd} v(xarray.xr8c12.qb)=0
.ic v(xarray.xr8c13.q)=0 v(xarray.xr8c13.qb)={vdd}
.ic v(xarray.xr8c14.q)={vdd} v(xarray.xr8c14.qb)=0
.ic v(xarray.xr8c15.q)=0 v(xarray.xr8c15.qb)={vdd}
.ic v(xarray.xr9c0.q)=0 v(xarray.xr9c0.qb)={vdd}
.ic v(xarray.xr9c1.q)={vdd} v(xarray.xr9c1.qb)=0
.ic v(xarray.xr9c2.q)=0 v(xarray.xr9c2.qb)={vdd}
.ic v(xarray.xr9c3.q)={vdd} v(xarray.xr9c3.qb)=0
.ic v(xarray.xr9c4.q)=0 v(xarray.xr9c4.qb)={vdd}
.ic v(xarray.xr9c5.q)={vdd} v(xarray.xr9c5.qb)=0
.ic v(xarray.xr9c6.q)=0 v(xarray.xr9c6.qb)={vdd}
.ic v(xarray.xr9c7.q)={vdd} v(xarray.xr9c7.qb)=0
.ic v(xarray.xr9c8.q)=0 v(xarray.xr9c8.qb)={vdd}
.ic v(xarray.xr9c9.q)={vdd} v(xarray.xr9c9.qb)=0
.ic v(xarray.xr9c10.q)=0 v(xarray.xr9c10.qb)={vdd}
.ic v(xarray.xr9c11.q)={vdd} v(xarray.xr9c11.qb)=0
.ic v(xarray.xr9c12.q)=0 v(xarray.xr9c12.qb)={vdd}
.ic v(xarray.xr9c13.q)={vdd} v(xarray.xr9c13.qb)=0
.ic v(xarray.xr9c14.q)=0 v(xarray.xr9c14.qb)={vdd}
.ic v(xarray.xr9c15.q)={vdd} v(xarray.xr9c15.qb)=0
.ic v(xarray.xr10c0.q)={vdd} v(xarray.xr10c0.qb)=0
.ic v(xarray.xr10c1.q)=0 v(xarray.xr10c1.qb)={vdd}
.ic v(xarray.xr10c2.q)={vdd} v(xarray.xr10c2.qb)=0
.ic v(xarray.xr10c3.q)=0 v(xarray.xr10c3.qb)={vdd}
.ic v(xarray.xr10c4.q)={vdd} v(xarray.xr10c4.qb)=0
.ic v(xarray.xr10c5.q)=0 v(xarray.xr10c5.qb)={vdd}
.ic v(xarray.xr10c6.q)={vdd} v(xarray.xr10c6.qb)=0
.ic v(xarray.xr10c7.q)=0 v(xarray.xr10c7.qb)={vdd}
.ic v(xarray.xr10c8.q)={vdd} v(xarray.xr10c8.qb)=0
.ic v(xarray.xr10c9.q)=0 v(xarray.xr10c9.qb)={vdd}
.ic v(xarray.xr10c10.q)={vdd} v(xarray.xr10c10.qb)=0
.ic v(xarray.xr10c11.q)=0 v(xarray.xr10c11.qb)={vdd}
.ic v(xarray.xr10c12.q)={vdd} v(xarray.xr10c12.qb)=0
.ic v(xarray.xr10c13.q)=0 v(xarray.xr10c13.qb)={vdd}
.ic v(xarray.xr10c14.q)={vdd} v(xarray.xr10c14.qb)=0
.ic v(xarray.xr10c15.q)=0 v(xarray.xr10c15.qb)={vdd}
.ic v(xarray.xr11c0.q)=0 v(xarray.xr11c0.qb)={vdd}
.ic v(xarray.xr11c1.q)={vdd} v(xarray.xr11c1.qb)=0
.ic v(xarray.xr11c2.q)=0 v(xarray.xr11c2.qb)={vdd}
.ic v(xarray.xr11c3.q)={vdd} v(xarray.xr11c3.qb)=0
.ic v(xarray.xr11c4.q)=0 v(xarray.xr11c4.qb)={vdd}
.ic v(xarray.xr11c5.q)={vdd} v(xarray.xr11c5.qb)=0
.ic v(xarray.xr11c6.q)=0 v(xarray.xr11c6.qb)={vdd}
.ic v(xarray.xr11c7.q)={vdd} v(xarray.xr11c7.qb)=0
.ic v(xarray.xr11c8.q)=0 v(xarray.xr11c8.qb)={vdd}
.ic v(xarray.xr11c9.q)={vdd} v(xarray.xr11c9.qb)=0
.ic v(xarray.xr11c10.q)=0 v(xarray.xr11c10.qb)={vdd}
.ic v(xarray.xr11c11.q)={vdd} v(xarray.xr11c11.qb)=0
.ic v(xarray.xr11c12.q)=0 v(xarray.xr11c12.qb)={vdd}
.ic v(xarray.xr11c13.q)={vdd} v(xarray.xr11c13.qb)=0
.ic v(xarray.xr11c14.q)=0 v(xarray.xr11c14.qb)={vdd}
.ic v(xarray.xr11c15.q)={vdd} v(xarray.xr11c15.qb)=0
.ic v(xarray.xr12c0.q)={vdd} v(xarray.xr12c0.qb)=0
.ic v(xarray.xr12c1.q)=0 v(xarray.xr12c1.qb)={vdd}
.ic v(xarray.xr12c2.q)={vdd} v(xarray.xr12c2.qb)=0
.ic v(xarray.xr12c3.q)=0 v(xarray.xr12c3.qb)={vdd}
.ic v(xarray.xr12c4.q)={vdd} v(xarray.xr12c4.qb)=0
.ic v(xarray.xr12c5.q)=0 v(xarray.xr12c5.qb)={vdd}
.ic v(xarray.xr12c6.q)={vdd} v(xarray.xr12c6.qb)=0
.ic v(xarray.xr12c7.q)=0 v(xarray.xr12c7.qb)={vdd}
.ic v(xarray.xr12c8.q)={vdd} v(xarray.xr12c8.qb)=0
.ic v(xarray.xr12c9.q)=0 v(xarray.xr12c9.qb)={vdd}
.ic v(xarray.xr12c10.q)={vdd} v(xarray.xr12c10.qb)=0
.ic v(xarray.xr12c11.q)=0 v(xarray.xr12c11.qb)={vdd}
.ic v(xarray.xr12c12.q)={vdd} v(xarray.xr12c12.qb)=0
.ic v(xarray.xr12c13.q)=0 v(xarray.xr12c13.qb)={vdd}
.ic v(xarray.xr12c14.q)={vdd} v(xarray.xr12c14.qb)=0
.ic v(xarray.xr12c15.q)=0 v(xarray.xr12c15.qb)={vdd}
.ic v(xarray.xr13c0.q)=0 v(xarray.xr13c0.qb)={vdd}
.ic v(xarray.xr13c1.q)={vdd} v(xarray.xr13c1.qb)=0
.ic v(xarray.xr13c2.q)=0 v(xarray.xr13c2.qb)={vdd}
.ic v(xarray.xr13c3.q)={vdd} v(xarray.xr13c3.qb)=0
.ic v(xarray.xr13c4.q)=0 v(xarray.xr13c4.qb)={vdd}
.ic v(xarray.xr13c5.q)={vdd} v(xarray.xr13c5.qb)=0
.ic v(xarray.xr13c6.q)=0 v(xarray.xr13c6.qb)={vdd}
.ic v(xarray.xr13c7.q)={vdd} v(xarray.xr13c7.qb)=0
.ic v(xarray.xr13c8.q)=0 v(xarray.xr13c8.qb)={vdd}
.ic v(xarray.xr13c9.q)={vdd} v(xarray.xr13c9.qb)=0
.ic v(xarray.xr13c10.q)=0 v(xarray.xr13c10.qb)={vdd}
.ic v(xarray.xr13c11.q)={vdd} v(xarray.xr13c11.qb)=0
.ic v(xarray.xr13c12.q)=0 v(xarray.xr13c12.qb)={vdd}
.ic v(xarray.xr13c13.q)={vdd} v(xarray.xr13c13.qb)=0
.ic v(xarray.xr13c14.q)=0 v(xarray.xr13c14.qb)={vdd}
.ic v(xarray.xr13c15.q)={vdd} v(xarray.xr13c15.qb)=0
.ic v(xarray.xr14c0.q)={vdd} v(xarray.xr14c0.qb)=0
.ic v(xarray.xr14c1.q)=0 v(xarray.xr14c1.qb)={vdd}
.ic v(xarray.xr14c2.q)={vdd} v(xarray.xr14c2.qb)=0
.ic v(xarray.xr14c3.q)=0 v(xarray.xr14c3.qb)={vdd}
.ic v(xarray.xr14c4.q)={vdd} v(xarray.xr14c4.qb)=0
.ic v(xarray.xr14c5.q)=0 v(xarray.xr14c5.qb)={vdd}
.ic v(xarray.xr14c6.q)={vdd} v(xarray.xr14c6.qb)=0
.ic v(xarray.xr14c7.q)=0 v(xarray.xr14c7.qb)={vdd}
.ic v(xarray.xr14c8.q)={vdd} v(xarray.xr14c8.qb)=0
.ic v(xarray.xr14c9.q)=0 v(xarray.xr14c9.qb)={vdd}
.ic v(xarray.xr14c10.q)={vdd} v(xarray.xr14c10.qb)=0
.ic v(xarray.xr14c11.q)=0 v(xarray.xr14c11.qb)={vdd}
.ic v(xarray.xr14c12.q)={vdd} v(xarray.xr14c12.qb)=0
.ic v(xarray.xr14c13.q)=0 v(xarray.xr14c13.qb)={vdd}
.ic v(xarray.xr14c14.q)={vdd} v(xarray.xr14c14.qb)=0
.ic v(xarray.xr14c15.q)=0 v(xarray.xr14c15.qb)={vdd}
.ic v(xarray.xr15c0.q)=0 v(xarray.xr15c0.qb)={vdd}
.ic v(xarray.xr15c1.q)={vdd} v(xarray.xr15c1.qb)=0
.ic v(xarray.xr15c2.q)=0 v(xarray.xr15c2.qb)={vdd}
.ic v(xarray.xr15c3.q)={vdd} v(xarray.xr15c3.qb)=0
.ic v(xarray.xr15c4.q)=0 v(xarray.xr15c4.qb)={vdd}
.ic v(xarray.xr15c5.q)={vdd} v(xarray.xr15c5.qb)=0
.ic v(xarray.xr15c6.q)=0 v(xarray.xr15c6.qb)={vdd}
.ic v(xarray.xr15c7.q)={vdd} v(xarray.xr15c7.qb)=0
.ic v(xarray.xr15c8.q)=0 v(xarray.xr15c8.qb)={vdd}
.ic v(xarray.xr15c9.q)={vdd} v(xarray.xr15c9.qb)=0
.ic v(xarray.xr15c10.q)=0 v(xarray.xr15c10.qb)={vdd}
.ic v(xarray.xr15c11.q)={vdd} v(xarray.xr15c11.qb)=0
.ic v(xarray.xr15c12.q)=0 v(xarray.xr15c12.qb)={vdd}
.ic v(xarray.xr15c13.q)={vdd} v(xarray.xr15c13.qb)=0
.ic v(xarray.xr15c14.q)=0 v(xarray.xr15c14.qb)={vdd}
.ic v(xarray.xr15c15.q)={vdd} v(xarray.xr15c15.qb)=0
.ic v(xref.xr0c0.q)={vdd} v(xref.xr0c0.qb)=0
.ic v(xref.xr0c1.q)=0 v(xref.xr0c1.qb)={vdd}
.ic v(xref.xr0c2.q)={vdd} v(xref.xr0c2.qb)=0
.ic v(xref.xr0c3.q)=0 v(xref.xr0c3.qb)={vdd}
.ic v(xref.xr0c4.q)={vdd} v(xref.xr0c4.qb)=0
.ic v(xref.xr0c5.q)=0 v(xref.xr0c5.qb)={vdd}
.ic v(xref.xr0c6.q)={vdd} v(xref.xr0c6.qb)=0
.ic v(xref.xr0c7.q)=0 v(xref.xr0c7.qb)={vdd}
.ic v(xref.xr0c8.q)={vdd} v(xref.xr0c8.qb)=0
.ic v(xref.xr0c9.q)=0 v(xref.xr0c9.qb)={vdd}
.ic v(xref.xr0c10.q)={vdd} v(xref.xr0c10.qb)=0
.ic v(xref.xr0c11.q)=0 v(xref.xr0c11.qb)={vdd}
.ic v(xref.xr0c12.q)={vdd} v(xref.xr0c12.qb)=0
.ic v(xref.xr0c13.q)=0 v(xref.xr0c13.qb)={vdd}
.ic v(xref.xr0c14.q)={vdd} v(xref.xr0c14.qb)=0
.ic v(xref.xr0c15.q)=0 v(xref.xr0c15.qb)={vdd}
.ic v(xref.xr1c0.q)=0 v(xref.xr1c0.qb)={vdd}
.ic v(xref.xr1c1.q)={vdd} v(xref.xr1c1.qb)=0
.ic v(xref.xr1c2.q)=0 v(xref.xr1c2.qb)={vdd}
.ic v(xref.xr1c3.q)={vdd} v(xref.xr1c3.qb)=0
.ic v(xref.xr1c4.q)=0 v(xref.xr1c4.qb)={vdd}
.ic v(xref.xr1c5.q)={vdd} v(xref.xr1c5.qb)=0
.ic v(xref.xr1c6.q)=0 v(xref.xr1c6.qb)={vdd}
.ic v(xref.xr1c7.q)={vdd} v(xref.xr1c7.qb)=0
.ic v(xref.xr1c8.q)=0 v(xref.xr1c8.qb)={vdd}
.ic v(xref.xr1c9.q)={vdd} v(xref.xr1c9.qb)=0
.ic v(xref.xr1c10.q)=0 v(xref.xr1c10.qb)={vdd}
.ic v(xref.xr1c11.q)={vdd} v(xref.xr1c11.qb)=0
.ic v(xref.xr1c12.q)=0 v(xref.xr1c12.qb)={vdd}
.ic v(xref.xr1c13.q)={vdd} v(xref.xr1c13.qb)=0
.ic v(xref.xr1c14.q)=0 v(xref.xr1c14.qb)={vdd}
.ic v(xref.xr1c15.q)={vdd} v(xref.xr1c15.qb)=0
.ic v(xref.xr2c0.q)={vdd} v(xref.xr2c0.qb)=0
.ic v(xref.xr2c1.q)=0 v(xref.xr2c1.qb)={vdd}
.ic v(xref.xr2c2.q)={vdd} v(xref.xr2c2.qb)=0
.ic v(xref.xr2c3.q)=0 v(xref.xr2c3.qb)={vdd}
.ic v(xref.xr2c4.q)={vdd} v(xref.xr2c4.qb)=0
.ic v(xref.xr2c5.q)=0 v(xref.xr2c5.qb)={vdd}
.ic v(xref.xr2c6.q)={vdd} v(xref.xr2c6.qb)=0
.ic v(xref.xr2c7.q)=0 v(xref.xr2c7.qb)={vdd}
.ic v(xref.xr2c8.q)={vdd} v(xref.xr2c8.qb)=0
.ic v(xref.xr2c9.q)=0 v(xref.xr2c9.qb)={vdd}
.ic v(xref.xr2c10.q)={vdd} v(xref.xr2c10.qb)=0
.ic v(xref.xr2c11.q)=0 v(xref.xr2c11.qb)={vdd}
.ic v(xref.xr2c12.q)={vdd} v(xref.xr2c12.qb)=0
.ic v(xref.xr2c13.q)=0 v(xref.xr2c13.qb)={vdd}
.ic v(xref.xr2c14.q)={vdd} v(xref.xr2c14.qb)=0
.ic v(xref.xr2c15.q)=0 v(xref.xr2c15.qb)={vdd}
.ic v(xref.xr3c0.q)=0 v(xref.xr3c0.qb)={vdd}
.ic v(xref.xr3c1.q)={vdd} v(xref.xr3c1.qb)=0
.ic v(xref.xr3c2.q)=0 v(xref.xr3c2.qb)={vdd}
.ic v(xref.xr3c3.q)={vdd} v(xref.xr3c3.qb)=0
.ic v(xref.xr3c4.q)=0 v(xref.xr3c4.qb)={vdd}
.ic v(xref.xr3c5.q)={vdd} v(xref.xr3c5.qb)=0
.ic v(xref.xr3c6.q)=0 v(xref.xr3c6.qb)={vdd}
.ic v(xref.xr3c7.q)={vdd} v(xref.xr3c7.qb)=0
.ic v(xref.xr3c8.q)=0 v(xref.xr3c8.qb)={vdd}
.ic v(xref.xr3c9.q)={vdd} v(xref.xr3c9.qb)=0
.ic v(xref.xr3c10.q)=0 v(xref.xr3c10.qb)={vdd}
.ic v(xref.xr3c11.q)={vdd} v(xref.xr3c11.qb)=0
.ic v(xref.xr3c12.q)=0 v(xref.xr3c12.qb)={vdd}
.ic v(xref.xr3c13.q)={vdd} v(xref.xr3c13.qb)=0
.ic v(xref.xr3c14.q)=0 v(xref.xr3c14.qb)={vdd}
.ic v(xref.xr3c15.q)={vdd} v(xref.xr3c15.qb)=0
.ic v(xref.xr4c0.q)={vdd} v(xref.xr4c0.qb)=0
.ic v(xref.xr4c1.q)=0 v(xref.xr4c1.qb)={vdd}
.ic v(xref.xr4c2.q)={vdd} v(xref.xr4c2.qb)=0
.ic v(xref.xr4c3.q)=0 v(xref.xr4c3.qb)={vdd}
.ic v(xref.xr4c4.q)={vdd} v(xref.xr4c4.qb)=0
.ic v(xref.xr4c5.q)=0 v(xref.xr4c5.qb)={vdd}
.ic v(xref.xr4c6.q)={vdd} v(xref.xr4c6.qb)=0
.ic v(xref.xr4c7.q)=0 v(xref.xr4c7.qb)={vdd}
.ic v(xref.xr4c8.q)={vdd} v(xref.xr4c8.qb)=0
.ic v(xref.xr4c9.q)=0 v(xref.xr4c9.qb)={vdd}
.ic v(xref.xr4c10.q)={vdd} v(xref.xr4c10.qb)=0
.ic v(xref.xr4c11.q)=0 v(xref.xr4c11.qb)={vdd}
.ic v(xref.xr4c12.q)={vdd} v(xref.xr4c12.qb)=0
.ic v(xref.xr4c13.q)=0 v(xref.xr4c13.qb)={vdd}
.ic v(xref.xr4c14.q)={vdd} v(xref.xr4c14.qb)=0
.ic v(xref.xr4c15.q)=0 v(xref.xr4c15.qb)={vdd}
.ic v(xref.xr5c0.q)=0 v(xref.xr5c0.qb)={vdd}
.ic v(xref.xr5c1.q)={vdd} v(xref.xr5c1.qb)=0
.ic v(xref.xr5c2.q)=0 v(xref.xr5c2.qb)={vdd}
.ic v(xref.xr5c3.q)={vdd} v(xref.xr5c3.qb)=0
.ic v(xref.xr5c4.q)=0 v(xref.xr5c4.qb)={vdd}
.ic v(xref.xr5c5.q)={vdd} v(xref.xr5c5.qb)=0
.ic v(xref.xr5c6.q)=0 v(xref.xr5c6.qb)={vdd}
.ic v(xref.xr5c7.q)={vdd} v(xref.xr5c7.qb)=0
.ic v(xref.xr5c8.q)=0 v(xref.xr5c8.qb)={vdd}
.ic v(xref.xr5c9.q)={vdd} v(xref.xr5c9.qb)=0
.ic v(xref.xr5c10.q)=0 v(xref.xr5c10.qb)={vdd}
.ic v(xref.xr5c11.q)={vdd} v(xref.xr5c11.qb)=0
.ic v(xref.xr5c12.q)=0 v(xref.xr5c12.qb)={vdd}
.ic v(xref.xr5c13.q)={vdd} v(xref.xr5c13.qb)=0
.ic v(xref.xr5c14.q)=0 v(xref.xr5c14.qb)={vdd}
.ic v(xref.xr5c15.q)={vdd} v(xref.xr5c15.qb)=0
.ic v(xref.xr6c0.q)={vdd} v(xref.xr6c0.qb)=0
.ic v(xref.xr6c1.q)=0 v(xref.xr6c1.qb)={vdd}
.ic v(xref.xr6c2.q)={vdd} v(xref.xr6c2.qb)=0
.ic v(xref.xr6c3.q)=0 v(xref.xr6c3.qb)={vdd}
.ic v(xref.xr6c4.q)={vdd} v(xref.xr6c4.qb)=0
.ic v(xref.xr6c5.q)=0 v(xref.xr6c5.qb)={vdd}
.ic v(xref.xr6c6.q)={vdd} v(xref.xr6c6.qb)=0
.ic v(xref.xr6c7.q)=0 v(xref.xr6c7.qb)={vdd}
.ic v(xref.xr6c8.q)={vdd} v(xref.xr6c8.qb)=0
.ic v(xref.xr6c9.q)=0 v(xref.xr6c9.qb)={vdd}
.ic v(xref.xr6c10.q)={vdd} v(xref.xr6c10.qb)=0
.ic v(xref.xr6c11.q)=0 v(xref.xr6c11.qb)={vdd}
.ic v(xref.xr6c12.q)={vdd} v(xref.xr6c12.qb)=0
.ic v(xref.xr6c13.q)=0 v(xref.xr6c13.qb)={vdd}
.ic v(xref.xr6c14.q)={vdd} v(xref.xr6c14.qb)=0
.ic v(xref.xr6c15.q)=0 v(xref.xr6c15.qb)={vdd}
.ic v(xref.xr7c0.q)=0 v(xref.xr7c0.qb)={vdd}
.ic v(xref.xr7c1.q)={vdd} v(xref.xr7c1.qb)=0
.ic v(xref.xr7c2.q)=0 v(xref.xr7c2.qb)={vdd}
.ic v(xref.xr7c3.q)={vdd} v(xref.xr7c3.qb)=0
.ic v(xref.xr7c4.q)=0 v(xref.xr7c4.qb)={vdd}
.ic v(xref.xr7c5.q)={vdd} v(xref.xr7c5.qb)=0
.ic v(xref.xr7c6.q)=0 v(xref.xr7c6.qb)={vdd}
.ic v(xref.xr7c7.q)={vdd} v(xref.xr7c7.qb)=0
.ic v(xref.xr7c8.q)=0 v(xref.xr7c8.qb)={vdd}
.ic v(xref.xr7c9.q)={vdd} v(xref.xr7c9.qb)=0
.ic v(xref.xr7c10.q)=0 v(xref.xr7c10.qb)={vdd}
.ic v(xref.xr7c11.q)={vdd} v(xref.xr7c11.qb)=0
.ic v(xref.xr7c12.q)=0 v(xref.xr7c12.qb)={vdd}
.ic v(xref.xr7c13.q)={vdd} v(xref.xr7c13.qb)=0
.ic v(xref.xr7c14.q)=0 v(xref.xr7c14.qb)={vdd}
.ic v(xref.xr7c15.q)={vdd} v(xref.xr7c15.qb)=0
.ic v(xref.xr8c0.q)={vdd} v(xref.xr8c0.qb)=0
.ic v(xref.xr8c1.q)=0 v(xref.xr8c1.qb)={vdd}
.ic v(xref.xr8c2.q)={vdd} v(xref.xr8c2.qb)=0
.ic v(xref.xr8c3.q)=0 v(xref.xr8c3.qb)={vdd}
.ic v(xref.xr8c4.q)={vdd} v(xref.xr8c4.qb)=0
.ic v(xref.xr8c5.q)=0 v(xref.xr8c5.qb)={vdd}
.ic v(xref.xr8c6.q)={vdd} v(xref.xr8c6.qb)=0
.ic v(xref.xr8c7.q)=0 v(xref.xr8c7.qb)={vdd}
.ic v(xref.xr8c8.q)={vdd} v(xref.xr8c8.qb)=0
.ic v(xref.xr8c9.q)=0 v(xref.xr8c9.qb)={vdd}
.ic v(xref.xr8c10.q)={vdd} v(xref.xr8c10.qb)=0
.ic v(xref.xr8c11.q)=0 v(xref.xr8c11.qb)={vdd}
.ic v(xref.xr8c12.q)={vdd} v(xref.xr8c12.qb)=0
.ic v(xref.xr8c13.q)=0 v(xref.xr8c13.qb)={vdd}
.ic v(xref.xr8c14.q)={vdd} v(xref.xr8c14.qb)=0
.ic v(xref.xr8c15.q)=0 v(xref.xr8c15.qb)={vdd}
.ic v(xref.xr9c0.q)=0 v(xref.xr9c0.qb)={vdd}
.ic v(xref.xr9c1.q)={vdd} v(xref.xr9c1.qb)=0
.ic v(xref.xr9c2.q)=0 v(xref.xr9c2.qb)={vdd}
.ic v(xref.xr9c3.q)={vdd} v(xref.xr9c3.qb)=0
.ic v(xref.xr9c4.q)=0 v(xref.xr9c4.qb)={vdd}
.ic v(xref.xr9c5.q)={vdd} v(xref.xr9c5.qb)=0
.ic v(xref.xr9c6.q)=0 v(xref.xr9c6.qb)={vdd}
.ic v(xref.xr9c7.q)={vdd} v(xref.xr9c7.qb)=0
.ic v(xref.xr9c8.q)=0 v(xref.xr9c8.qb)={vdd}
.ic v(xref.xr9c9.q)={vdd} v(xref.xr9c9.qb)=0
.ic v(xref.xr9c10.q)=0 v(xref.xr9c10.qb)={vdd}
.ic v(xref.xr9c11.q)={vdd} v(xref.xr9c11.qb)=0
.ic v(xref.xr9c12.q)=0 v(xref.xr9c12.qb)={vdd}
.ic v(xref.xr9c13.q)={vdd} v(xref.xr9c13.qb)=0
.ic v(xref.xr9c14.q)=0 v(xref.xr9c14.qb)={vdd}
.ic v(xref.xr9c15.q)={vdd} v(xref.xr9c15.qb)=0
.ic v(xref.xr10c0.q)={vdd} v(xref.xr10c0.qb)=0
.ic v(xref.xr10c1.q)=0 v(xref.xr10c1.qb)={vdd}
.ic v(xref.xr10c2.q)={vdd} v(xref.xr10c2.qb)=0
.ic v(xref.xr10c3.q)=0 v(xref.xr10c3.qb)={vdd}
.ic v(xref.xr10c4.q)={vdd} v(xref.xr10c4.qb)=0
.ic v(xref.xr10c5.q)=0 v(xref.xr10c5.qb)={vdd}
.ic v(xref.xr10c6.q)={vdd} v(xref.xr10c6.qb)=0
.ic v(xref.xr10c7.q)=0 v(xref.xr10c7.qb)={vdd}
.ic v(xref.xr10c8.q)={vdd} v(xref.xr10c8.qb)=0
.ic v(xref.xr10c9.q)=0 v(xref.xr10c9.qb)={vdd}
.ic v(xref.xr10c10.q)={vdd} v(xref.xr10c10.qb)=0
.ic v(xref.xr10c11.q)=0 v(xref.xr10c11.qb)={vdd}
.ic v(xref.xr10c12.q)={vdd} v(xref.xr10c12.qb)=0
.ic v(xref.xr10c13.q)=0 v(xref.xr10c13.qb)={vdd}
.ic v(xref.xr10c14.q)={vdd} v(xref.xr10c14.qb)=0
.ic v(xref.xr10c15.q)=0 v(xref.xr10c15.qb)={vdd}
.ic v(xref.xr11c0.q)=0 v(xref.xr11c0.qb)={vdd}
.ic v(xref.xr11c1.q)={vdd} v(xref.xr11c1.qb)=0
.ic v(xref.xr11c2.q)=0 v(xref.xr11c2.qb)={vdd}
.ic v(xref.xr11c3.q)={vdd} v(xref.xr11c3.qb)=0
.ic v(xref.xr11c4.q)=0 v(xref.xr11c4.qb)={vdd}
.ic v(xref.xr11c5.q)={vdd} v(xref.xr11c5.qb)=0
.ic v(xref.xr11c6.q)=0 v(xref.xr11c6.qb)={vdd}
.ic v(xref.xr11c7.q)={vdd} v(xref.xr11c7.qb)=0
.ic v(xref.xr11c8.q)=0 v(xref.xr11c8.qb)={vdd}
.ic v(xref.xr11c9.q)={vdd} v(xref.xr11c9.qb)=0
.ic v(xref.xr11c10.q)=0 v(xref.xr11c10.qb)={vdd}
.ic v(xref.xr11c11.q)={vdd} v(xref.xr11c11.qb)=0
.ic v(xref.xr11c12.q)=0 v(xref.xr11c12.qb)={vdd}
.ic v(xref.xr11c13.q)={vdd} v(xref.xr11c13.qb)=0
.ic v(xref.xr11c14.q)=0 v(xref.xr11c14.qb)={vdd}
.ic v(xref.xr11c15.q)={vdd} v(xref.xr11c15.qb)=0
.ic v(xref.xr12c0.q)={vdd} v(xref.xr12c0.qb)=0
.ic v(xref.xr12c1.q)=0 v(xref.xr12c1.qb)={vdd}
.ic v(xref.xr12c2.q)={vdd} v(xref.xr12c2.qb)=0
.ic v(xref.xr12c3.q)=0 v(xref.xr12c3.qb)={vdd}
.ic v(xref.xr12c4.q)={vdd} v(xref.xr12c4.qb)=0
.ic v(xref.xr12c5.q)=0 v(xref.xr12c5.qb)={vdd}
.ic v(xref.xr12c6.q)={vdd} v(xref.xr12c6.qb)=0
.ic v(xref.xr12c7.q)=0 v(xref.xr12c7.qb)={vdd}
.ic v(xref.xr12c8.q)={vdd} v(xref.xr12c8.qb)=0
.ic v(xref.xr12c9.q)=0 v(xref.xr12c9.qb)={vdd}
.ic v(xref.xr12c10.q)={vdd} v(xref.xr12c10.qb)=0
.ic v(xref.xr12c11.q)=0 v(xref.xr12c11.qb)={vdd}
.ic v(xref.xr12c12.q)={vdd} v(xref.xr12c12.qb)=0
.ic v(xref.xr12c13.q)=0 v(xref.xr12c13.qb)={vdd}
.ic v(xref.xr12c14.q)={vdd} v(xref.xr12c14.qb)=0
.ic v(xref.xr12c15.q)=0 v(xref.xr12c15.qb)={vdd}
.ic v(xref.xr13c0.q)=0 v(xref.xr13c0.qb)={vdd}
.ic v(xref.xr13c1.q)={vdd} v(xref.xr13c1.qb)=0
.ic v(xref.xr13c2.q)=0 v(xref.xr13c2.qb)={vdd}
.ic v(xref.xr13c3.q)={vdd} v(xref.xr13c3.qb)=0
.ic v(xref.xr13c4.q)=0 v(xref.xr13c4.qb)={vdd}
.ic v(xref.xr13c5.q)={vdd} v(xref.xr13c5.qb)=0
.ic v(xref.xr13c6.q)=0 v(xref.xr13c6.qb)={vdd}
.ic v(xref.xr13c7.q)={vdd} v(xref.xr13c7.qb)=0
.ic v(xref.xr13c8.q)=0 v(xref.xr13c8.qb)={vdd}
.ic v(xref.xr13c9.q)={vdd} v(xref.xr13c9.qb)=0
.ic v(xref.xr13c10.q)=0 v(xref.xr13c10.qb)={vdd}
.ic v(xref.xr13c11.q)={vdd} v(xref.xr13c11.qb)=0
.ic v(xref.xr13c12.q)=0 v(xref.xr13c12.qb)={vdd}
.ic v(xref.xr13c13.q)={vdd} v(xref.xr13c13.qb)=0
.ic v(xref.xr13c14.q)=0 v(xref.xr13c14.qb)={vdd}
.ic v(xref.xr13c15.q)={vdd} v(xref.xr13c15.qb)=0
.ic v(xref.xr14c0.q)={vdd} v(xref.xr14c0.qb)=0
.ic v(xref.xr14c1.q)=0 v(xref.xr14c1.qb)={vdd}
.ic v(xref.xr14c2.q)={vdd} v(xref.xr14c2.qb)=0
.ic v(xref.xr14c3.q)=0 v(xref.xr14c3.qb)={vdd}
.ic v(xref.xr14c4.q)={vdd} v(xref.xr14c4.qb)=0
.ic v(xref.xr14c5.q)=0 v(xref.xr14c5.qb)={vdd}
.ic v(xref.xr14c6.q)={vdd} v(xref.xr14c6.qb)=0
.ic v(xref.xr14c7.q)=0 v(xref.xr14c7.qb)={vdd}
.ic v(xref.xr14c8.q)={vdd} v(xref.xr14c8.qb)=0
.ic v(xref.xr14c9.q)=0 v(xref.xr14c9.qb)={vdd}
.ic v(xref.xr14c10.q)={vdd} v(xref.xr14c10.qb)=0
.ic v(xref.xr14c11.q)=0 v(xref.xr14c11.qb)={vdd}
.ic v(xref.xr14c12.q)={vdd} v(xref.xr14c12.qb)=0
.ic v(xref.xr14c13.q)=0 v(xref.xr14c13.qb)={vdd}
.ic v(xref.xr14c14.q)={vdd} v(xref.xr14c14.qb)=0
.ic v(xref.xr14c15.q)=0 v(xref.xr14c15.qb)={vdd}
.ic v(xref.xr15c0.q)=0 v(xref.xr15c0.qb)={vdd}
.ic v(xref.xr15c1.q)={vdd} v(xref.xr15c1.qb)=0
.ic v(xref.xr15c2.q)=0 v(xref.xr15c2.qb)={vdd}
.ic v(xref.xr15c3.q)={vdd} v(xref.xr15c3.qb)=0
.ic v(xref.xr15c4.q)=0 v(xref.xr15c4.qb)={vdd}
.ic v(xref.xr15c5.q)={vdd} v(xref.xr15c5.qb)=0
.ic v(xref.xr15c6.q)=0 v(xref.xr15c6.qb)={vdd}
.ic v(xref.xr15c7.q)={vdd} v(xref.xr15c7.qb)=0
.ic v(xref.xr15c8.q)=0 v(xref.xr15c8.qb)={vdd}
.ic v(xref.xr15c9.q)={vdd} v(xref.xr15c9.qb)=0
.ic v(xref.xr15c10.q)=0 v(xref.xr15c10.qb)={vdd}
.ic v(xref.xr15c11.q)={vdd} v(xref.xr15c11.qb)=0
.ic v(xref.xr15c12.q)=0 v(xref.xr15c12.qb)={vdd}
.ic v(xref.xr15c13.q)={vdd} v(xref.xr15c13.qb)=0
.ic v(xref.xr15c14.q)=0 v(xref.xr15c14.qb)={vdd}
.ic v(xref.xr15c15.q)={vdd} v(xref.xr15c15.qb)=0

.end
