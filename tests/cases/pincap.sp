* inv_1's input charge over one rising and one falling edge, with 0.5 fF on Y, over the whole swing at an
* 80 ps ramp, and from 20% to 50% of the swing at the pins run's ramp
.include header.spice
.include cell.spice
v_vpwr vpwr 0 1.8
v_vpb vpb 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0
v_a a 0 pulse(0 1.8 0.2n 80p 80p 1.5n 4n)
xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
c_y y 0 0.5f
.control
tran 0.5p 3.5n 0 2p
meas tran q_rise integ i(v_a) from=0.1n to=1.2n
meas tran q_fall integ i(v_a) from=1.7n to=3.2n
let rise = abs(q_rise) / 1.8
let fall = abs(q_fall) / 1.8
echo "rise = $&rise" >> values.txt
echo "fall = $&fall" >> values.txt
destroy $curplot
* the pins run's ramp for the part up to the delay threshold: 0.1225 ns from 20% to 80%
alter @v_a[pulse] = [ 0 1.8 0.2n 204.1233p 204.1233p 1.5n 4n ]
tran 0.5p 3.5n 0 2p
meas tran t_rise integ i(v_a) from=0.2408247n to=0.3020617n
meas tran t_fall integ i(v_a) from=1.9449480n to=2.0061850n
let timing_rise = abs(t_rise) / (0.3 * 1.8)
let timing_fall = abs(t_fall) / (0.3 * 1.8)
echo "timing_rise = $&timing_rise" >> values.txt
echo "timing_fall = $&timing_fall" >> values.txt
quit
.endc
.end
