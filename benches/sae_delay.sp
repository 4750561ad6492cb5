sense-enable delay line
* one 20 ns window a code: a 4 ns read pulse at 2 ns, then a pulse at 11 ns cut by reset at 14 ns

.csparam vdd_level={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

vstart start_source 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 15n {vdd} 15.05n 0 20n 0) r=0
vreset reset_source 0 pwl(0 {vdd} 14n {vdd} 14.05n 0 16n 0 16.05n {vdd} 20n {vdd}) r=0
vtrim0 trim0_source 0 pwl(0 0 18n 0 18.05n {vdd} 38n {vdd} 38.05n 0 40n 0) r=0
vtrim1 trim1_source 0 pwl(0 0 38n 0 38.05n {vdd} 78n {vdd} 78.05n 0 80n 0) r=0
vtrim2 trim2_source 0 pwl(0 0 78n 0 78.05n {vdd} 158n {vdd} 158.05n 0 160n 0) r=0
xbstart start start_source vbench vss sg13g2_buf_2
xbreset rst_n reset_source vbench vss sg13g2_buf_2
xbtrim0 trim0 trim0_source vbench vss sg13g2_buf_2
xbtrim1 trim1 trim1_source vbench vss sg13g2_buf_2
xbtrim2 trim2 trim2_source vbench vss sg13g2_buf_2

* sixteen sense-amplifier tails and isolation gates with the line
xdelay start trim0 trim1 trim2 rst_n sae vdd vss sae_delay
csae sae vss 130f

* the kit's devices give ngspice almost no truncation-error control, so the charge tolerance is
* set low enough for the step to follow the edges; code 0 at ss moves by 1 ps from a 25 ps to a
* 12.5 ps step limit
.option chgtol=1e-16 trtol=1

.control
set num_threads=1
save v(start) v(rst_n) v(sae) i(vdd)
tran 25p 160n
let half = vdd_level / 2
let low = 0.1 * vdd_level
let high = 0.9 * vdd_level
let supply = -vdd_level * i(vdd)
foreach code 0 1 2 3 4 5 6 7
  let window = $code * 20n
  let read_end = window + 9n
  let reset_at = window + 13n

  * a failed measure keeps the value of the code before, so each starts from a negative placeholder
  let delay = -1
  let clear = -1
  let cut = -1
  meas tran delay trig v(start) val=$&half rise=1 td=$&window targ v(sae) val=$&half rise=1 td=$&window
  meas tran clear trig v(start) val=$&half fall=1 td=$&window targ v(sae) val=$&half fall=1 td=$&window
  meas tran cut trig v(rst_n) val=$&half fall=1 td=$&window targ v(sae) val=$&half fall=1 td=$&reset_at
  meas tran energy integ supply from=$&window to=$&read_end

  let delay_ns = 1e9 * delay
  let clear_ns = 1e9 * clear
  let reset_ns = 1e9 * cut
  let energy_pj = 1e12 * energy
  echo "delay_code{$code}_ns = $&delay_ns"
  echo "clear_code{$code}_ns = $&clear_ns"
  echo "reset_code{$code}_ns = $&reset_ns"
  echo "energy_code{$code}_pj = $&energy_pj"
end

let rise_start = 0
let rise_end = -1
meas tran rise_start when v(sae)=$&low rise=1
meas tran rise_end when v(sae)=$&high rise=1
let rise_ns = 1e9 * (rise_end - rise_start)
echo "rise_ns = $&rise_ns"
.endc

.end
