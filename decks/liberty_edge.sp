* edge arc {{arc}}: {{pin}} rising to {{out}}, the latch written before each edge
{{vectors}}
let point = 0
while point < {{count}}
  let ramp = ramps[point]
  let load = loads[point]
  let settle = settles[point]
  let tmax = steps[point]
  let period = {{open}} + ramp + settle
  let stop = 2 * period
  let first_before = {{open}} - 1p
  let second_before = period + {{open}} - 1p
  alter c_{{out}} = $&load

  * the latch closes holding 0, D rises, the enable opens; then it closes holding 1, D falls, it opens
  alter @v_{{pin}}[pulse] = [ {{vdd}} 0 {{close}} {{edge}} $&ramp {{low_time}} $&period ]
  alter @v_{{data}}[pulse] = [ 0 {{vdd}} {{data_at}} {{edge}} {{edge}} $&period 1 ]
  tran 0.1p $&stop 0 $&tmax
  meas tran delay_a trig v({{pin}}) val={{middle}} rise=1 targ v({{out}}) val={{middle}} rise=1
  meas tran delay_b trig v({{pin}}) val={{middle}} rise=2 targ v({{out}}) val={{middle}} fall=1
  meas tran slew_rise trig v({{out}}) val={{low}} rise=1 targ v({{out}}) val={{high}} rise=1
  meas tran slew_fall trig v({{out}}) val={{high}} fall=1 targ v({{out}}) val={{low}} fall=1
  meas tran level_a find v({{out}}) at=$&first_before
  meas tran level_b find v({{out}}) at=$&second_before
  let level_c = v({{out}})[length(v({{out}})) - 1]
  if abs(level_a) > 0.02 * vdd | abs(level_b - vdd) > 0.02 * vdd | abs(level_c) > 0.02 * vdd
    echo "error arc {{arc}} point $&point: {{out}} holds $&level_a V and $&level_b V before the edges and ends at $&level_c V" >> values.txt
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
alter @v_{{data}}[pulse] = [ 0 0 0 1p 1p 1 2 ]
