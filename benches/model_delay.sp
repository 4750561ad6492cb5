sense-enable delay line, start to sae at every code
* one 8 ns window a code: a 4 ns read pulse at 1 ns, and the trim pins change 1 ns before the next
* window, once the line has cleared

.csparam vdd_level={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

vstart start_source 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 9n 0 9.05n {vdd} 13n {vdd} 13.05n 0
+ 17n 0 17.05n {vdd} 21n {vdd} 21.05n 0 25n 0 25.05n {vdd} 29n {vdd} 29.05n 0 33n 0 33.05n {vdd}
+ 37n {vdd} 37.05n 0 41n 0 41.05n {vdd} 45n {vdd} 45.05n 0 49n 0 49.05n {vdd} 53n {vdd} 53.05n 0
+ 57n 0 57.05n {vdd} 61n {vdd} 61.05n 0)
vreset reset_source 0 pwl(0 0 0.4n 0 0.45n {vdd})
vtrim0 trim0_source 0 pwl(0 0 7n 0 7.05n {vdd} 15n {vdd} 15.05n 0 23n 0 23.05n {vdd} 31n {vdd} 31.05n 0
+ 39n 0 39.05n {vdd} 47n {vdd} 47.05n 0 55n 0 55.05n {vdd})
vtrim1 trim1_source 0 pwl(0 0 15n 0 15.05n {vdd} 31n {vdd} 31.05n 0 47n 0 47.05n {vdd})
vtrim2 trim2_source 0 pwl(0 0 31n 0 31.05n {vdd})
xbstart start start_source vbench vss sg13g2_buf_2
xbreset rst_n reset_source vbench vss sg13g2_buf_2
xbtrim0 trim0 trim0_source vbench vss sg13g2_buf_2
xbtrim1 trim1 trim1_source vbench vss sg13g2_buf_2
xbtrim2 trim2 trim2_source vbench vss sg13g2_buf_2

* sixteen sense-amplifier tails and isolation gates with the line, as on the delay-line bench
xdelay start trim0 trim1 trim2 rst_n sae vdd vss sae_delay
csae sae vss 130f

* trapezoidal integration at a truncation tolerance of 0.5, as in the macro benches
.option method=trap trtol=0.5

.control
set num_threads=1
save v(start) v(sae)
tran 10p 64n 0 @STEP@
let half = vdd_level / 2
foreach code 0 1 2 3 4 5 6 7
  let window = $code * 8n
  let delay = -1
  meas tran delay trig v(start) val=$&half rise=1 td=$&window targ v(sae) val=$&half rise=1 td=$&window
  let delay_ns = 1e9 * delay
  echo "delay_code{$code}_ns = $&delay_ns"
end
.endc

.end
