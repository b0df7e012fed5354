* hold of {{data}} {{edge}} against {{enable}} falling: {{out}} holds {{old}} V
{{vectors}}
let point = 0
while point < {{count}}
  let enable_ramp = related[point]
  let data_ramp = constrained[point]
  let low = lows[point]
  let high = highs[point]
  let offset = high
  let passed = 0
  let steps = 0
  let phase = 0
  while phase < 3
    * the earlier ramp starts at the lead, so the operating point is taken with {{enable}} high
    let enable_mid = {{lead}} + enable_ramp / 2
    if {{lead}} + data_ramp / 2 - offset > enable_mid
      let enable_mid = {{lead}} + data_ramp / 2 - offset
    end
    let data_mid = enable_mid + offset
    let data_start = data_mid - data_ramp / 2
    let enable_start = enable_mid - enable_ramp / 2
    let stop = enable_mid + enable_ramp / 2 + {{settle}}
    if data_mid + data_ramp / 2 + {{settle}} > stop
      let stop = data_mid + data_ramp / 2 + {{settle}}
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
      echo "error hold {{edge}} point $&point: the operating point was taken with {{enable}} at $&first V" >> values.txt
      quit
    end
    if abs(before - {{old}}) > {{band}}
      echo "error hold {{edge}} point $&point: {{out}} is $&before V before {{data}} moves, not {{old}} V" >> values.txt
      quit
    end

    * the held value stays near its rail to the end of the run
    meas tran m_data when v({{data}})={{middle}} {{edge}}=1
    meas tran m_enable when v({{enable}})={{middle}} fall=1
    let found = m_data - m_enable
    meas tran m_worst {{extreme}} v({{out}}) from=$&data_start
    let pass = 0
    if abs(m_worst - {{old}}) <= {{band}}
      let pass = 1
    end
    destroy $curplot

    * bisection from the passing end
    if phase = 0
      if pass = 0
        echo "error hold {{edge}} point $&point: the passing end of the bracket, $&high s, fails" >> values.txt
        quit
      end
      let passed = found
      let phase = 1
      let offset = low
    else
      if phase = 1
        if pass = 1
          echo "error hold {{edge}} point $&point: the failing end of the bracket, $&low s, passes" >> values.txt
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
  echo "ho_{{edge}}_p$&point = $&passed" >> values.txt
  echo "hn_{{edge}}_p$&point = $&steps" >> values.txt
  echo "hw_{{edge}}_p$&point = $&width" >> values.txt
  let point = point + 1
end
