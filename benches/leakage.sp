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
.include $ROOT/benches/leakage_background.ic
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
* steps of up to 4 ns, since nothing switches: against steps of up to 1 ns the leakage a bit moved
* by under 0.05 % at tt, ss and ff (copies of the leakage decks of the CI run of 4dd1eb9)
tran 1n 400n 0 4n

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

.end
