sense amplifier offset
* offset_mv is v(blb) - v(bl) where the decision flips; positive when bl must sit below blb for q to fall

.param dv=0

vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* bitlines from vdd, one line lowered through the source resistance
vbl bl_source 0 pwl(0 {vdd} 0.5n {vdd} 1n {vdd-max(dv,0)})
vblb blb_source 0 pwl(0 {vdd} 0.5n {vdd} 1n {vdd+min(dv,0)})
rbl bl_source bl 10k
rblb blb_source blb 10k
cbl bl vss 30f
cblb blb vss 30f

* restore, development window, sense enable and reset through kit buffers, in the macro's order
* q and qb are read 1.85 ns after sense enable; against reading them 4.35 ns after it, with every
* later edge 2.5 ns later, samples 1 to 6 at tt gave the same offsets to the printed digit, and at ss
* and ff they lie within 0.08 mV of the older deck with twelve halvings
vrestore restore_source 0 pwl(0 0 0.4n 0 0.45n {vdd} 5.7n {vdd} 5.75n 0)
vdevelop develop_source 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0 5n 0 5.05n {vdd})
vsae sae_source 0 pwl(0 0 3n 0 3.05n {vdd} 5.5n {vdd} 5.55n 0)
vrst rst_source 0 pwl(0 0 0.2n 0 0.25n {vdd})
xbrestore restore_n restore_source vbench vss sg13g2_buf_2
xbdevelop develop_n develop_source vbench vss sg13g2_buf_2
xbsae sae sae_source vbench vss sg13g2_buf_2
xbrst rst_n rst_source vbench vss sg13g2_buf_2

xsense bl blb sae develop_n restore_n q qb vdd vss sense_amp
xlatch q qb rst_n dout vdd vss output_latch

* pin load
xpin pin dout vbench vss sg13g2_buf_2
cpin dout vss 10f

* the kit's devices leave the step control idle unless the charge tolerance is tiny
* with it a 50 ps limit gives the offsets of a 5 ps step within 0.2 mV
.option chgtol=1e-16 trtol=1

.control
set num_threads=1
save v(q) v(qb) v(dout) v(vdd)

* vectors made before the first run sit in the constant plot, which destroy all keeps
let low = -0.1
let high = 0.1
let step = 0
let mid = 0
let valid = 1
let reads_one = 0
let below = 0
let above = 0

* two runs at the ends of the range, then ten halvings: the midpoint of the last interval is within
* 0.1 mV of the trip point; against twelve halvings the offsets of samples 1 to 6 at tt moved by
* under 0.08 mV (signoff sim sa_offset --corner tt --samples 6)
while step < 12
  if step = 0
    let mid = low
  else
    if step = 1
      let mid = high
    else
      let mid = (low + high) / 2
    end
  end
  alterparam dv = $&mid
  reset
  destroy all
  tran 50p 6.1n

  * a failed measure leaves its negative placeholder, which reads as unresolved
  let vq = -1
  let vqb = -1
  let vdout = -1
  let vsupply = -1
  meas tran vq find v(q) at=4.9n
  meas tran vqb find v(qb) at=4.9n
  meas tran vdout find v(dout) at=6.05n
  meas tran vsupply find v(vdd) at=6.05n
  let reads_one = 0
  let reads_one = vdout gt 0.5 * vsupply
  let step_valid = 0
  let step_valid = (vsupply gt 0.5) and (vq gt -0.5) and (vqb gt -0.5) and (vdout gt -0.5) and (abs(vq - vqb) gt 0.8 * vsupply) and ((vdout lt 0.1 * vsupply) or (vdout gt 0.9 * vsupply)) and ((vq gt vqb) eq reads_one)
  if step_valid = 0
    let valid = 0
  end

  if step = 0
    if reads_one = 0
      let below = 1
    end
  else
    if step = 1
      if reads_one = 1
        let above = 1
      end
    else
      if reads_one = 1
        let low = mid
      else
        let high = mid
      end
    end
  end
  let step = step + 1
end

* a search that never flips prints 1000 mV, signed to the side it stuck on
let result = 500 * (low + high)
if below = 1
  let result = -1000
end
if above = 1
  let result = 1000
end
if valid = 0
  let result = 1000
end
echo "offset_mv = $&result"
.endc
.end
