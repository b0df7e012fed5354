* lpflow_inputiso1p_1 at its written max_capacitance, each arc driven in turn by the slowest input transition of the grid
.include header.spice
.include cell.spice
v_vpwr vpwr 0 1.8
v_vpb vpb 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0
* 1.5 ns from 20% to 80% is a 2.5 ns ramp: A moves X first with SLEEP low, then SLEEP with A low
v_a a 0 pulse(0 1.8 0.1n 2.5n 2.5n 12n 80n)
v_sleep sleep 0 pulse(0 1.8 25.1n 2.5n 2.5n 12n 80n)
xdut a sleep vgnd vnb vpb vpwr x sky130_fd_sc_hd__lpflow_inputiso1p_1
c_x x 0 {{load}}
.control
tran 5p 50n
meas tran a_rise trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1
meas tran a_fall trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1
meas tran sleep_rise trig v(x) val=0.36 rise=2 targ v(x) val=1.44 rise=2
meas tran sleep_fall trig v(x) val=1.44 fall=2 targ v(x) val=0.36 fall=2
echo "a_rise = $&a_rise" >> values.txt
echo "a_fall = $&a_fall" >> values.txt
echo "sleep_rise = $&sleep_rise" >> values.txt
echo "sleep_fall = $&sleep_fall" >> values.txt
quit
.endc
.end
