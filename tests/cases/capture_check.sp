* dfxtp_1 with D held at 1 by inv_1 and {{extra}} F added on D: a warm-up edge stores Q at 0, then each strike drawn out of D at a time from the sampling edge at {{edge}} s
.include header.spice
.include cell.spice
v_vpwr vpwr 0 1.8
v_vpb vpb 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0

* D at 0 until after the warm-up edge, then at 1
v_a a 0 pwl(0 1.8 0.6n 1.8 0.62n 0)

* a warm-up pulse at 0.1 ns, and the sampling edge: each ramp is 20 ps from 20% to 80%
v_clk clk 0 pwl(0 0 0.1n 0 0.13333n 1.8 0.7n 1.8 0.73333n 0 {{clock_start}} 0 {{clock_end}} 1.8)
xinv a vgnd vnb vpb vpwr d sky130_fd_sc_hd__inv_1
c_d d 0 {{extra}}
xdut clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1
c_q q 0 0.5f

* the strike, armed by each point below: ipeak = Q / (50 ps - 5 ps), out of D
i_hit d 0 exp(0 0 1n 5p 1n 50p)
.control
set noaskquit
compose charges values {{charges}}
compose offsets values {{offsets}}
let point = 0
while point < length(charges)
  let peak = charges[point] / 45p
  let strike_at = {{edge}} + offsets[point]
  alter @i_hit[exp] = [ 0 $&peak $&strike_at 5p $&strike_at 50p ]
  tran 0.1p {{stop}} 0 2p
  meas tran q_before find v(q) at={{quiet}}
  meas tran d_before find v(d) at={{quiet}}
  let q_end = v(q)[length(v(q)) - 1]
  echo "q_before_$&point = $&q_before" >> values.txt
  echo "d_before_$&point = $&d_before" >> values.txt
  echo "q_end_$&point = $&q_end" >> values.txt
  destroy $curplot
  let point = point + 1
end
quit
.endc
.end
