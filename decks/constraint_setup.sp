* setup of {{data}} {{edge}} against {{enable}} falling: {{out}} from {{old}} V to {{new}} V
{{vectors}}
let point = 0
while point < {{count}}
  let enable_ramp = related[point]
  let data_ramp = constrained[point]
  let low = lows[point]
  let high = highs[point]
  let offset = high
  let reference = 0
  let passed = 0
  let steps = 0
  let phase = 0
  while phase < 3
    * the earlier ramp starts at the lead, so the operating point is taken with {{enable}} high
    let enable_mid = {{lead}} + enable_ramp / 2
    if {{lead}} + data_ramp / 2 + offset > enable_mid
      let enable_mid = {{lead}} + data_ramp / 2 + offset
    end
    let data_mid = enable_mid - offset
    let data_start = data_mid - data_ramp / 2
    let enable_start = enable_mid - enable_ramp / 2
    let judge = data_mid + {{slack}} * reference
    let stop = enable_mid + enable_ramp / 2 + {{settle}}
    if judge + {{settle}} > stop
      let stop = judge + {{settle}}
    end
    alter @v_{{data}}[pulse] = [ {{old}} {{new}} $&data_start $&data_ramp $&data_ramp 1 2 ]
    alter @v_{{enable}}[pulse] = [ {{vdd}} 0 $&enable_start $&enable_ramp $&enable_ramp 1 2 ]
    alter @v_enable_pulse[pulse] = [ 0 0 0 1p 1p 1 2 ]
    tran 0.1p $&stop 0 {{tmax}}

    * written state
    let first = v({{enable}})[0]
    meas tran m_before find v({{out}}) at=$&data_start
    let before = m_before
    if first < {{high_level}}
      echo "error setup {{edge}} point $&point: the operating point was taken with {{enable}} at $&first V" >> values.txt
      quit
    end
    if abs(before - {{old}}) > {{band}}
      echo "error setup {{edge}} point $&point: {{out}} is $&before V before {{data}} moves, not {{old}} V" >> values.txt
      quit
    end

    * Q reaches the new value within the slack of the long-margin delay and keeps it. With a slow
    * data ramp Q can cross half of vdd in time and still fall back when the latch closes.
    meas tran m_data when v({{data}})={{middle}} {{edge}}=1
    meas tran m_enable when v({{enable}})={{middle}} fall=1
    let found = m_enable - m_data
    let last = v({{out}})[length(v({{out}})) - 1]
    let pass = 0
    if phase = 0
      meas tran m_delay trig v({{data}}) val={{middle}} {{edge}}=1 targ v({{out}}) val={{middle}} {{edge}}=1
      let reference = m_delay
      if abs(last - {{new}}) > {{band}}
        echo "error setup {{edge}} point $&point: {{out}} ended at $&last V after the long-margin reference" >> values.txt
        quit
      end
      let pass = 1
    else
      * the extreme first, so a crossing is measured only where there is one
      meas tran m_extreme {{extreme}} v({{out}}) from=$&data_start
      if {{sense}} * (m_extreme - {{middle}}) >= 0
        meas tran m_cross when v({{out}})={{middle}} {{edge}}=1
        if m_cross <= judge & abs(last - {{new}}) <= {{band}}
          let pass = 1
        end
      end
    end
    destroy $curplot

    * bisection, the long-margin reference being the passing end
    if phase = 0
      let passed = found
      let phase = 1
      let offset = low
    else
      if phase = 1
        if pass = 1
          echo "error setup {{edge}} point $&point: the failing end of the bracket, $&low s, passes" >> values.txt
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
  echo "su_{{edge}}_p$&point = $&passed" >> values.txt
  echo "sd_{{edge}}_p$&point = $&reference" >> values.txt
  echo "sn_{{edge}}_p$&point = $&steps" >> values.txt
  echo "sw_{{edge}}_p$&point = $&width" >> values.txt
  let point = point + 1
end
