* KAPWR placement: lpflow_clkinvkapwr_2 with VPWR and KAPWR on their own sources
.include header.spice
.include cell.spice
v_vpwr vpwr 0 {{vpwr}}
v_kapwr kapwr 0 {{kapwr}}
v_vgnd vgnd 0 0
v_vnb vnb 0 0
v_vpb vpb 0 1.8
v_a a 0 pulse(0 1.8 1n 50p 50p 2n 4n)
xdut a kapwr vgnd vnb vpb vpwr y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
c_y y 0 10f
.control
tran 1p 4n
meas tran y_low_input find v(y) at=0.9n
meas tran y_high_input find v(y) at=2.9n
meas tran y_top max v(y)
echo "y_low_input = $&y_low_input" >> values.txt
echo "y_high_input = $&y_high_input" >> values.txt
echo "y_top = $&y_top" >> values.txt
quit
.endc
.end
