* inv_1 with A low and Y held at 0 V: the largest current its p-channel device can restore Y with
.include header.spice
.include cell.spice
v_vpwr vpwr 0 1.8
v_vpb vpb 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0
v_a a 0 0
v_y y 0 0
xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
.control
op
let current = abs(i(v_y))
echo "current = $&current" >> values.txt
quit
.endc
.end
