read current of single cells at the bootstrapped NWL level
* each instance draws its own mismatch; a stored 0 reads from bl, a stored 1 from blb, both lines
* held at vdd through ammeters

vsupply vdd 0 {vdd}
vwl wl 0 {vdd}
vnwl nwl 0 @NWL@
vline line 0 {vdd}

@CELLS@

.control
set num_threads=1
op
@PRINTS@
.endc

.end
