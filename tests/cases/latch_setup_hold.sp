* inputisolatch_1 with {{load}} F on Q: D {{edge}} against SLEEP_B falling, the long-margin reference first
.include header.spice
.include cell.spice
v_vpwr vpwr 0 1.8
v_vpb vpb 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0
v_d d 0 pwl(0 {{from}} 1n {{from}} 2n {{to}} 1 {{to}})
v_sleep_b sleep_b 0 pwl(0 1.8 1n 1.8 2n 0 1 0)
xdut d sleep_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__lpflow_inputisolatch_1
c_q q 0 {{load}}
.control
compose data_start values {{data_start}}
compose data_end values {{data_end}}
compose enable_start values {{enable_start}}
compose enable_end values {{enable_end}}
compose stops values {{stops}}
let k = 0
let ds = 0
let de = 0
let es = 0
let ee = 0
let stop = 0
let d0 = 0
let judge = 0
let before = 0
let at_judge = 0
let worst = 0
let last = 0
while k < {{count}}
  let ds = data_start[k]
  let de = data_end[k]
  let es = enable_start[k]
  let ee = enable_end[k]
  let stop = stops[k]
  alter @v_d[pwl] = [ 0 {{from}} $&ds {{from}} $&de {{to}} 1 {{to}} ]
  alter @v_sleep_b[pwl] = [ 0 1.8 $&es 1.8 $&ee 0 1 0 ]
  tran 0.1p $&stop 0 1p
  if k = 0
    meas tran m_d0 trig v(d) val=0.9 {{edge}}=1 targ v(q) val=0.9 {{edge}}=1
    let d0 = m_d0
  end
  let judge = (ds + de) / 2 + 1.1 * d0
  meas tran m_before find v(q) at=$&ds
  meas tran m_judge find v(q) at=$&judge
  meas tran m_worst {{extreme}} v(q) from=$&ds
  let before = m_before
  let at_judge = m_judge
  let worst = m_worst
  let last = v(q)[length(v(q)) - 1]
  destroy $curplot
  echo "before_$&k = $&before" >> values.txt
  echo "judge_$&k = $&at_judge" >> values.txt
  echo "worst_$&k = $&worst" >> values.txt
  echo "end_$&k = $&last" >> values.txt
  let k = k + 1
end
echo "d0 = $&d0" >> values.txt
quit
.endc
.end
