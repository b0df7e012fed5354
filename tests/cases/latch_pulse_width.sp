* inputisolatch_1 with {{load}} F on Q: D written through the open latch, then one SLEEP_B high pulse
.include header.spice
.include cell.spice
v_vpwr vpwr 0 1.8
v_vpb vpb 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0
v_d d 0 pwl(0 0 1 0)
v_sleep_b sleep_b 0 pwl(0 1.8 1 1.8)
xdut d sleep_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__lpflow_inputisolatch_1
c_q q 0 {{load}}
.control
{{ramps}}
{{widths}}
{{olds}}
{{news}}
let k = 0
let ramp = 0
let width = 0
let old = 0
let new = 0
let write_start = 0
let write_end = 0
let close_start = 0
let close_end = 0
let move_start = 0
let move_end = 0
let rise_start = 0
let rise_end = 0
let fall_start = 0
let fall_end = 0
let stop = 0
let flat = 0
let edge = 0
let top = 0
let before = 0
let measured = 0
let last = 0
while k < {{count}}
  let ramp = ramps[k]
  let width = widths[k]
  let old = olds[k]
  let new = news[k]

  * write, close, move D
  let write_start = 50e-12
  let write_end = write_start + ramp
  let close_start = write_end + 500e-12
  let close_end = close_start + ramp
  let move_start = close_end + 500e-12
  let move_end = move_start + ramp

  * A pulse narrower than its ramp keeps the related slope and turns at a peak below 1.8 V, because
  * its 50% width can only shrink below the ramp that way. The peak is then listed twice in the pwl.
  let flat = width - ramp
  let edge = ramp
  let top = 1.8
  if flat < 0
    let flat = 0
    let edge = (width + ramp) / 2
    let top = 1.8 * edge / ramp
  end
  let rise_start = move_end + 500e-12
  let rise_end = rise_start + edge
  let fall_start = rise_end + flat
  let fall_end = fall_start + edge
  let stop = fall_end + 1.5e-9

  alter @v_d[pwl] = [ 0 $&new $&write_start $&new $&write_end $&old $&move_start $&old $&move_end $&new 1 $&new ]
  alter @v_sleep_b[pwl] = [ 0 1.8 $&close_start 1.8 $&close_end 0 $&rise_start 0 $&rise_end $&top $&fall_start $&top $&fall_end 0 1 0 ]
  * At a 1 ps step ngspice stopped with "timestep too small" at the end of a 1.66 ns SLEEP_B ramp, so
  * the step is the product's own 2 ps.
  tran 0.1p $&stop 0 2p

  * Q before the pulse, the pulse's 50% width, Q at the end
  meas tran m_before find v(q) at=$&rise_start
  meas tran m_width trig v(sleep_b) val=0.9 rise=1 targ v(sleep_b) val=0.9 fall=2
  let before = m_before
  let measured = m_width
  let last = v(q)[length(v(q)) - 1]
  destroy $curplot
  echo "before_$&k = $&before" >> values.txt
  echo "width_$&k = $&measured" >> values.txt
  echo "end_$&k = $&last" >> values.txt
  let k = k + 1
end
quit
.endc
.end
