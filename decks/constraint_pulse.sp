* pulse width of {{enable}} high: {{out}} from {{old}} V to {{new}} V
{{vectors}}
let point = 0
while point < {{count}}
  let enable_ramp = related[point]
  let low = {{narrow}}
  let high = enable_ramp + {{wide}}
  let offset = high
  let passed = 0
  let steps = 0
  let phase = 0
  let data_start = {{lead}} + enable_ramp + {{gap}}
  let pulse_start = data_start + {{data_ramp}} + {{gap}}
  while phase < 3
    * Both edges keep the related slope. A pulse narrower than its ramp stops short of vdd, because
    * the latch can capture in less than a slow ramp and the bracket needs a failing end.
    let flat = offset - enable_ramp
    let edge = enable_ramp
    let top = {{vdd}}
    if flat < {{flat}}
      let flat = {{flat}}
      let edge = (offset + enable_ramp - flat) / 2
      let top = {{vdd}} * edge / enable_ramp
    end
    let stop = pulse_start + 2 * edge + flat + {{settle}}
    alter @v_{{data}}[pulse] = [ {{old}} {{new}} $&data_start {{data_ramp}} {{data_ramp}} 1 2 ]
    alter @v_{{enable}}[pulse] = [ {{vdd}} 0 {{lead}} $&enable_ramp $&enable_ramp 1 2 ]
    alter @v_enable_pulse[pulse] = [ 0 $&top $&pulse_start $&edge $&edge $&flat 1 ]
    tran 0.1p $&stop 0 {{tmax}}

    * written and held state
    let first = v({{enable}})[0]
    meas tran m_before find v({{out}}) at=$&pulse_start
    let before = m_before
    if first < {{high_level}}
      echo "error pulse {{edge}} point $&point: the operating point was taken with {{enable}} at $&first V" >> values.txt
      quit
    end
    if abs(before - {{old}}) > {{band}}
      echo "error pulse {{edge}} point $&point: {{out}} holds $&before V before the pulse, not {{old}} V" >> values.txt
      quit
    end

    * the new value is held at the end of the run
    meas tran m_width trig v({{enable}}) val={{middle}} rise=1 targ v({{enable}}) val={{middle}} fall=2
    let found = m_width
    let last = v({{out}})[length(v({{out}})) - 1]
    let pass = 0
    if abs(last - {{new}}) <= {{band}}
      let pass = 1
    end
    destroy $curplot

    * bisection from the passing end
    if phase = 0
      if pass = 0
        echo "error pulse {{edge}} point $&point: the passing end of the bracket, $&high s, fails" >> values.txt
        quit
      end
      let passed = found
      let phase = 1
      let offset = low
    else
      if phase = 1
        if pass = 1
          echo "error pulse {{edge}} point $&point: the failing end of the bracket, $&low s, passes" >> values.txt
          quit
        end
        let phase = 2
      else
        let steps = steps + 1
        if pass = 1
          let high = offset
          let passed = found
        else
          let low = offset
        end
      end
      if high - low <= {{resolution}} | steps >= {{steps}}
        let phase = 3
      else
        let offset = (low + high) / 2
      end
    end
  end
  let width = high - low
  echo "mp_{{edge}}_p$&point = $&passed" >> values.txt
  echo "mn_{{edge}}_p$&point = $&steps" >> values.txt
  echo "mw_{{edge}}_p$&point = $&width" >> values.txt
  let point = point + 1
end
alter @v_enable_pulse[pulse] = [ 0 0 0 1p 1p 1 2 ]
