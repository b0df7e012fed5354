* inv_1 driving lpflow_clkinvkapwr_2's A (9.71 fF on its Y) beside two inv_1 driving capacitors, the rise
* and fall values under test; 50% to 50% delays for ramps of 0.05, 0.4 and 1.0 ns (20% to 80%)
.include header.spice
.include cells.spice
v_vpwr vpwr 0 1.8
v_kapwr kapwr 0 1.8
v_vpb vpb 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0
v_in in 0 pulse(0 0 0 1p 1p 1 2)
xdriver in vgnd vnb vpb vpwr pin sky130_fd_sc_hd__inv_1
xpin pin kapwr vgnd vnb vpb vpwr y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
c_y y 0 9.71f
xfall in vgnd vnb vpb vpwr nf sky130_fd_sc_hd__inv_1
c_fall nf 0 {{fall}}
xrise in vgnd vnb vpb vpwr nr sky130_fd_sc_hd__inv_1
c_rise nr 0 {{rise}}
.control
let ramps = vector(3)
let ramps[0] = 0.05n / 0.6
let ramps[1] = 0.4n / 0.6
let ramps[2] = 1.0n / 0.6
let k = 0
while k < 3
  let ramp = ramps[k]
  let stop = 50p + 2 * ramp + 4n
  alter @v_in[pulse] = [ 0 1.8 50p $&ramp $&ramp 2n 10n ]
  tran 0.2p $&stop 0 1p
  meas tran pin_falling trig v(in) val=0.9 rise=1 targ v(pin) val=0.9 fall=1
  meas tran cap_falling trig v(in) val=0.9 rise=1 targ v(nf) val=0.9 fall=1
  meas tran pin_rising trig v(in) val=0.9 fall=1 targ v(pin) val=0.9 rise=1
  meas tran cap_rising trig v(in) val=0.9 fall=1 targ v(nr) val=0.9 rise=1
  echo "pin_falling_$&k = $&pin_falling" >> values.txt
  echo "cap_falling_$&k = $&cap_falling" >> values.txt
  echo "pin_rising_$&k = $&pin_rising" >> values.txt
  echo "cap_rising_$&k = $&cap_rising" >> values.txt
  destroy $curplot
  let k = k + 1
end
quit
.endc
.end
