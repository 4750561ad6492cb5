read path of one row, bitlines held at vdd through ammeters
* the selected row's cells draw their read current from held lines, so the bitline charge is
* measured apart from the line load; timing, delay line, decoder and row driver are the macro's

.include @ROOT@/benches/line_wire.inc
.param trim_code = @CODE@

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vline line 0 {vdd}

* clock edge at 1 ns after reset, read of word 0 with rd held high
vsrc_clk src_clk 0 pwl(0 0 1n 0 1.05n {vdd})
vsrc_rst_n src_rst_n 0 pwl(0 0 0.4n 0 0.45n {vdd})
vsrc_rd src_rd 0 {vdd}
vsrc_low src_low 0 0
vsrc_trim0 src_trim0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
vsrc_trim1 src_trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vsrc_trim2 src_trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
xbuf_clk clk src_clk vbench 0 sg13g2_buf_2
xbuf_rst_n rst_n src_rst_n vbench 0 sg13g2_buf_2
xbuf_rd rd src_rd vbench 0 sg13g2_buf_2
xbuf_wr wr src_low vbench 0 sg13g2_buf_2
xbuf_a0 a0 src_low vbench 0 sg13g2_buf_2
xbuf_a1 a1 src_low vbench 0 sg13g2_buf_2
xbuf_a2 a2 src_low vbench 0 sg13g2_buf_2
xbuf_a3 a3 src_low vbench 0 sg13g2_buf_2
xbuf_trim0 trim0 src_trim0 vbench 0 sg13g2_buf_2
xbuf_trim1 trim1 src_trim1 vbench 0 sg13g2_buf_2
xbuf_trim2 trim2 src_trim2 vbench 0 sg13g2_buf_2

* control
xclock clk_internal clk vdd 0 sg13g2_buf_4
xtiming clk_internal rst_n rd wr sae pch_n wl_en boost wd_en sae_start develop_n restore_n vdd 0 timing
xdelay sae_start trim0 trim1 trim2 rst_n sae vdd 0 sae_delay
xdecoder a0 a1 a2 a3 wl_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 decoder

* selected row with its extracted wire
xrow0 sel0 boost wl nwl vdd 0 wordline_driver
cwl wl 0 {wl_wire}
cnwl nwl 0 {nwl_wire}

* idle rows, of which the global boost reaches only the boost gate
xidle1 sel1 boost boost_row1 vdd 0 wordline_boost_gate
xidle2 sel2 boost boost_row2 vdd 0 wordline_boost_gate
xidle3 sel3 boost boost_row3 vdd 0 wordline_boost_gate
xidle4 sel4 boost boost_row4 vdd 0 wordline_boost_gate
xidle5 sel5 boost boost_row5 vdd 0 wordline_boost_gate
xidle6 sel6 boost boost_row6 vdd 0 wordline_boost_gate
xidle7 sel7 boost boost_row7 vdd 0 wordline_boost_gate
xidle8 sel8 boost boost_row8 vdd 0 wordline_boost_gate
xidle9 sel9 boost boost_row9 vdd 0 wordline_boost_gate
xidle10 sel10 boost boost_row10 vdd 0 wordline_boost_gate
xidle11 sel11 boost boost_row11 vdd 0 wordline_boost_gate
xidle12 sel12 boost boost_row12 vdd 0 wordline_boost_gate
xidle13 sel13 boost boost_row13 vdd 0 wordline_boost_gate
xidle14 sel14 boost boost_row14 vdd 0 wordline_boost_gate
xidle15 sel15 boost boost_row15 vdd 0 wordline_boost_gate

* the row's cells on held lines, storing 0xaaaa
vread0 line bl0 0
vreadb0 line blb0 0
vread1 line bl1 0
vreadb1 line blb1 0
xcell0 bl0 blb0 wl nwl vdd 0 bitcell
xcell1 bl1 blb1 wl nwl vdd 0 bitcell
xcell2 line line wl nwl vdd 0 bitcell
xcell3 line line wl nwl vdd 0 bitcell
xcell4 line line wl nwl vdd 0 bitcell
xcell5 line line wl nwl vdd 0 bitcell
xcell6 line line wl nwl vdd 0 bitcell
xcell7 line line wl nwl vdd 0 bitcell
xcell8 line line wl nwl vdd 0 bitcell
xcell9 line line wl nwl vdd 0 bitcell
xcell10 line line wl nwl vdd 0 bitcell
xcell11 line line wl nwl vdd 0 bitcell
xcell12 line line wl nwl vdd 0 bitcell
xcell13 line line wl nwl vdd 0 bitcell
xcell14 line line wl nwl vdd 0 bitcell
xcell15 line line wl nwl vdd 0 bitcell

* inner nodes at the worst state, as in the macro benches: the side holding 1 at ground and the
* side holding 0 at vdd
.ic v(xcell0.q)=0 v(xcell0.a)={vdd} v(xcell0.ab)=0
.ic v(xcell1.q)={vdd} v(xcell1.a)=0 v(xcell1.ab)={vdd}
.ic v(xcell2.q)=0 v(xcell2.a)={vdd} v(xcell2.ab)=0
.ic v(xcell3.q)={vdd} v(xcell3.a)=0 v(xcell3.ab)={vdd}
.ic v(xcell4.q)=0 v(xcell4.a)={vdd} v(xcell4.ab)=0
.ic v(xcell5.q)={vdd} v(xcell5.a)=0 v(xcell5.ab)={vdd}
.ic v(xcell6.q)=0 v(xcell6.a)={vdd} v(xcell6.ab)=0
.ic v(xcell7.q)={vdd} v(xcell7.a)=0 v(xcell7.ab)={vdd}
.ic v(xcell8.q)=0 v(xcell8.a)={vdd} v(xcell8.ab)=0
.ic v(xcell9.q)={vdd} v(xcell9.a)=0 v(xcell9.ab)={vdd}
.ic v(xcell10.q)=0 v(xcell10.a)={vdd} v(xcell10.ab)=0
.ic v(xcell11.q)={vdd} v(xcell11.a)=0 v(xcell11.ab)={vdd}
.ic v(xcell12.q)=0 v(xcell12.a)={vdd} v(xcell12.ab)=0
.ic v(xcell13.q)={vdd} v(xcell13.a)=0 v(xcell13.ab)={vdd}
.ic v(xcell14.q)=0 v(xcell14.a)={vdd} v(xcell14.ab)=0
.ic v(xcell15.q)={vdd} v(xcell15.a)=0 v(xcell15.ab)={vdd}

* column loads on sae, develop_n, restore_n and pch_n, each amplifier on a held pair 0.1 V apart
* so that it decides at once
vcolumn_low line_low 0 {vdd-0.1}
xprecharge0 line line_low pch_n vdd precharge
xprecharge1 line line_low pch_n vdd precharge
xprecharge2 line line_low pch_n vdd precharge
xprecharge3 line line_low pch_n vdd precharge
xprecharge4 line line_low pch_n vdd precharge
xprecharge5 line line_low pch_n vdd precharge
xprecharge6 line line_low pch_n vdd precharge
xprecharge7 line line_low pch_n vdd precharge
xprecharge8 line line_low pch_n vdd precharge
xprecharge9 line line_low pch_n vdd precharge
xprecharge10 line line_low pch_n vdd precharge
xprecharge11 line line_low pch_n vdd precharge
xprecharge12 line line_low pch_n vdd precharge
xprecharge13 line line_low pch_n vdd precharge
xprecharge14 line line_low pch_n vdd precharge
xprecharge15 line line_low pch_n vdd precharge
xsense0 line line_low sae develop_n restore_n q0 qb0 vdd 0 sense_amp
xsense1 line line_low sae develop_n restore_n q1 qb1 vdd 0 sense_amp
xsense2 line line_low sae develop_n restore_n q2 qb2 vdd 0 sense_amp
xsense3 line line_low sae develop_n restore_n q3 qb3 vdd 0 sense_amp
xsense4 line line_low sae develop_n restore_n q4 qb4 vdd 0 sense_amp
xsense5 line line_low sae develop_n restore_n q5 qb5 vdd 0 sense_amp
xsense6 line line_low sae develop_n restore_n q6 qb6 vdd 0 sense_amp
xsense7 line line_low sae develop_n restore_n q7 qb7 vdd 0 sense_amp
xsense8 line line_low sae develop_n restore_n q8 qb8 vdd 0 sense_amp
xsense9 line line_low sae develop_n restore_n q9 qb9 vdd 0 sense_amp
xsense10 line line_low sae develop_n restore_n q10 qb10 vdd 0 sense_amp
xsense11 line line_low sae develop_n restore_n q11 qb11 vdd 0 sense_amp
xsense12 line line_low sae develop_n restore_n q12 qb12 vdd 0 sense_amp
xsense13 line line_low sae develop_n restore_n q13 qb13 vdd 0 sense_amp
xsense14 line line_low sae develop_n restore_n q14 qb14 vdd 0 sense_amp
xsense15 line line_low sae develop_n restore_n q15 qb15 vdd 0 sense_amp

.options klu
.option method=trap trtol=0.5

.control
set num_threads=1
save v(clk) v(wl) v(nwl) v(sae) v(develop_n) v(sae_start) v(wl_en) i(vread0) i(vreadb0) i(vread1) i(vreadb1)
tran 10p 6.5n 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(clk) v(wl) v(nwl) v(sae) v(develop_n) v(sae_start) v(wl_en) i(vread0) i(vreadb0) i(vread1) i(vreadb1)
.endc
.end
