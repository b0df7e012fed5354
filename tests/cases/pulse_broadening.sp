* lpflow_clkinvkapwr_2 with A high, positive strikes on Y, pulse widths at Y and at the next inverter
.include header.spice
.include cell.spice
.include next.spice
v_vpwr vpwr 0 1.8
v_kapwr kapwr 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0
v_vpb vpb 0 1.8
v_a a 0 1.8
xdut a kapwr vgnd vnb vpb vpwr y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
c_y y 0 {{added}}
xnext y vgnd vnb vpb vpwr n1 sky130_fd_sc_hd__inv_1
xlast n1 vgnd vnb vpb vpwr n2 sky130_fd_sc_hd__inv_1

* double exponential from 100 ps, time constants 5 ps and 50 ps
* The peak sits on v_scale, so that alter can set it between runs. v_sense gives the charge delivered.
v_scale scale 0 0
b_strike 0 hit i = v(scale) * (exp(-max(time - 100e-12, 0) / 50e-12) - exp(-max(time - 100e-12, 0) / 5e-12))
v_sense hit y 0

.control
compose charges values {{charges}}
let count = length(charges)
let point = 0
let peak = 0
while point < count
  let peak = charges[point] / 45e-12
  alter v_scale dc = $&peak
  tran 0.5p 2n 0 1p

  meas tran out_a when v(y)=0.9 cross=1
  meas tran out_b when v(y)=0.9 cross=2
  meas tran next_a when v(n1)=0.9 cross=1
  meas tran next_b when v(n1)=0.9 cross=2
  meas tran delivered integ i(v_sense) from=0 to=2n
  let width = out_b - out_a
  let next_width = next_b - next_a
  let quiet = v(y)[0]
  let next_quiet = v(n1)[0]
  echo "w_$&point = $&width" >> values.txt
  echo "x_$&point = $&next_width" >> values.txt
  echo "q_$&point = $&delivered" >> values.txt
  echo "y_$&point = $&quiet" >> values.txt
  echo "n_$&point = $&next_quiet" >> values.txt
  destroy $curplot
  let point = point + 1
end
quit
.endc
.end
