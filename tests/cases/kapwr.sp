* KAPWR placement: {{cell}} with VPWR and KAPWR on their own sources
.include header.spice
.include cell.spice
v_vpwr vpwr 0 {{vpwr}}
v_kapwr kapwr 0 {{kapwr}}
v_vgnd vgnd 0 0
v_vnb vnb 0 0
v_vpb vpb 0 1.8
v_a a 0 pulse(0 1.8 1n 50p 50p 2n 4n)
xdut {{ports}} {{cell}}
c_out out 0 10f
.control
tran 1p 4n
meas tran out_low_input find v(out) at=0.9n
meas tran out_high_input find v(out) at=2.9n
meas tran out_top max v(out)
echo "out_low_input = $&out_low_input" >> values.txt
echo "out_high_input = $&out_high_input" >> values.txt
echo "out_top = $&out_top" >> values.txt
quit
.endc
.end
