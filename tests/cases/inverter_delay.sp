* inv_1 with 5 fF on Y, A driven by a 50 ps (20% to 80%) ramp: 50% to 50% delay for A rising and A falling
.include header.spice
.include cell.spice
v_vpwr vpwr 0 1.8
v_vpb vpb 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0
v_a a 0 pulse(0 1.8 0.2n 83.333333p 83.333333p 1.5n 4n)
xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
c_y y 0 5f
.control
tran 0.1p 3.5n 0 1p
meas tran a_rising trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran a_falling trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
echo "a_rising = $&a_rising" >> values.txt
echo "a_falling = $&a_falling" >> values.txt
quit
.endc
.end
