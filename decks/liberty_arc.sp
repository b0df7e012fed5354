* arc {{arc}}: {{pin}} to {{out}} with {{when}}
{{set_inputs}}
{{vectors}}
let point = 0
while point < {{count}}
  let ramp = ramps[point]
  let load = loads[point]
  let settle = settles[point]
  let tmax = steps[point]
  let first = 20p
  let second = first + ramp + settle
  let stop = second + ramp + settle
  let before = second - 1p
  alter c_{{out}} = $&load
  alter @v_{{pin}}[pulse] = [ 0 {{vdd}} $&first $&ramp $&ramp $&settle 1 ]
  tran 0.1p $&stop 0 $&tmax
  meas tran delay_a trig v({{pin}}) val={{middle}} rise=1 targ v({{out}}) val={{middle}} {{after_rise}}=1
  meas tran delay_b trig v({{pin}}) val={{middle}} fall=1 targ v({{out}}) val={{middle}} {{after_fall}}=1
  meas tran slew_rise trig v({{out}}) val={{low}} rise=1 targ v({{out}}) val={{high}} rise=1
  meas tran slew_fall trig v({{out}}) val={{high}} fall=1 targ v({{out}}) val={{low}} fall=1
  meas tran level_a find v({{out}}) at=$&before
  let level_b = v({{out}})[length(v({{out}})) - 1]
  if abs(level_a - {{level_a}}) > 0.02 * vdd | abs(level_b - {{level_b}}) > 0.02 * vdd
    echo "error arc {{arc}} point $&point: {{out}} has not settled ($&level_a V, $&level_b V)" >> values.txt
    quit
  end
  echo "da_{{arc}}_p$&point = $&delay_a" >> values.txt
  echo "db_{{arc}}_p$&point = $&delay_b" >> values.txt
  echo "sr_{{arc}}_p$&point = $&slew_rise" >> values.txt
  echo "sf_{{arc}}_p$&point = $&slew_fall" >> values.txt
  destroy $curplot
  let point = point + 1
end
alter @v_{{pin}}[pulse] = [ 0 0 0 1p 1p 1 2 ]
