* inv_1's input charge over one rising and one falling edge, with 0.5 fF on Y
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
quit
.endc
.end
