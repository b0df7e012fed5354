* inv_1 at its written max_capacitance, driven by the slowest input transition of the grid
.include header.spice
.include cell.spice
v_vpwr vpwr 0 1.8
v_vpb vpb 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0
* 1.5 ns from 20% to 80% is a 2.5 ns ramp
v_a a 0 pulse(0 1.8 0.1n 2.5n 2.5n 12n 40n)
xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
c_y y 0 {{load}}
.control
tran 5p 30n
meas tran fall trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "fall = $&fall" >> values.txt
echo "rise = $&rise" >> values.txt
quit
.endc
.end
