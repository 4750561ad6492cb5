sense-amplifier offset samples, each amplifier with its own latch, buffers and bitline sources
* every instance of offset_sample draws its own mismatch, and the search sets each one's dv between
* runs; dv is v(blb) - v(bl) in the sense of the offset bench

.subckt offset_sample restore_source develop_source sae_source rst_source vdd vss vbench dv=0
vbl bl_source vss pwl(0 {vdd} 0.5n {vdd} 1n {vdd-max(dv,0)})
vblb blb_source vss pwl(0 {vdd} 0.5n {vdd} 1n {vdd+min(dv,0)})
rbl bl_source bl 10k
rblb blb_source blb 10k
cbl bl vss 30f
cblb blb vss 30f
xbrestore restore_n restore_source vbench vss sg13g2_buf_2
xbdevelop develop_n develop_source vbench vss sg13g2_buf_2
xbsae sae sae_source vbench vss sg13g2_buf_2
xbrst rst_n rst_source vbench vss sg13g2_buf_2
xsense bl blb sae develop_n restore_n q qb vdd vss sense_amp
xlatch q qb rst_n dout vdd vss output_latch
xpin pin dout vbench vss sg13g2_buf_2
cpin dout vss 10f
.ends offset_sample

vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* restore, development window, sense enable and reset, as on the offset bench; the run ends at 5 ns,
* once q and qb have split and the latch has passed the decision to dout
vrestore restore_source 0 pwl(0 0 0.4n 0 0.45n {vdd} 5.7n {vdd} 5.75n 0)
vdevelop develop_source 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0 5n 0 5.05n {vdd})
vsae sae_source 0 pwl(0 0 3n 0 3.05n {vdd} 5.5n {vdd} 5.55n 0)
vrst rst_source 0 pwl(0 0 0.2n 0 0.25n {vdd})

@SAMPLES@

* trapezoidal integration at a truncation tolerance of 0.5, as in the macro benches
.option method=trap trtol=0.5

.control
set num_threads=1
save @SAVES@
tran 10p 5n 0 @STEP@
@MEASURES@
.endc

.end
