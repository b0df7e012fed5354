* case {{case}}: {{polarity}} strike on {{node}} with {{when}}
{{set_inputs}}
{{vectors}}
let point = 0
while point < {{count}}
  let extra = extras[point]
  alter c_load = $&extra
  let charge = charges[point]
  let peak = {{sign}} * charge / (tau_fall - tau_rise)
  alter @i_strike{{node_index}}[exp] = [ 0 $&peak $&strike $&tau_rise $&strike $&tau_fall ]
  let stop = stops[point]
  let reruns = 0
  let done = 0
  let flipped = 0
  while done = 0
    tran 0.1p $&stop 0 {{tmax}}
    meas tran written find v({{out}}) at=$&before
    if abs(written - {{quiet}}) > 0.1 * vdd
      echo "error case {{case}} point $&point: {{out}} sits at $&written V before the strike, not at {{quiet}} V" >> values.txt
      quit
    end

    * extremes first, so the crossings to be measured are known
    let quiet = v({{out}})[0]
    let extreme = {{extreme}}(v({{out}}))
    let last = v({{out}})[length(v({{out}})) - 1]
    let next_quiet = v(next_y)[0]
    let next_extreme = {{next_extreme}}(v(next_y))
    let next_last = v(next_y)[length(v(next_y)) - 1]
    let crosses = 0
    if {{level}} * (half - extreme) > 0
      let crosses = 1
    end
    let back = 0
    if {{level}} * (last - half) > 0
      let back = 1
    end
    let next_crosses = 0
    if {{level}} * (next_extreme - half) > 0
      let next_crosses = 1
    end
    let next_back = 0
    if {{level}} * (half - next_last) > 0
      let next_back = 1
    end
    if crosses = 0
      echo "error case {{case}} point $&point: {{out}} does not cross vdd/2 at $&charge C, above the critical charge" >> values.txt
      quit
    end

    * a pulse must come back before the stop time, at the output and at the next stage
    if back = 1 & (next_crosses = 0 | next_back = 1)
      let done = 1
      meas tran t_out_a when v({{out}})=$&half {{leading}}=1
      meas tran t_out_b when v({{out}})=$&half {{trailing}}=1
      let width = t_out_b - t_out_a
      let next_width = 0
      if next_crosses = 1
        meas tran t_next_a when v(next_y)=$&half {{trailing}}=1
        meas tran t_next_b when v(next_y)=$&half {{leading}}=1
        let next_width = t_next_b - t_next_a
      end

      * a width is the time between exactly two crossings; a waveform that crosses again fails the job
      let side = v({{out}}) gt half
      let last_index = length(side) - 1
      let before_last = last_index - 1
      let steps = abs(side[1,$&last_index] - side[0,$&before_last])
      let crossings = mean(steps) * length(steps)
      let side = v(next_y) gt half
      let steps = abs(side[1,$&last_index] - side[0,$&before_last])
      let next_crossings = mean(steps) * length(steps)
      if crossings > 2 | next_crossings > 2
        echo "error case {{case}} point $&point: {{out}} crosses vdd/2 $&crossings times and the next stage $&next_crossings times at $&charge C, where a pulse crosses twice" >> values.txt
        quit
      end
    else
{{settled}}
      if done = 0
        let reruns = reruns + 1
        if reruns > {{reruns}}
{{once}}
        else
          let stop = 2 * stop
        end
      end
    end
    destroy $curplot
  end
  let height = {{level}} * (quiet - extreme)
  echo "w_{{case}}_p$&point = $&width" >> values.txt
  echo "x_{{case}}_p$&point = $&next_width" >> values.txt
  echo "h_{{case}}_p$&point = $&height" >> values.txt
  echo "e_{{case}}_p$&point = $&next_extreme" >> values.txt
  echo "f_{{case}}_p$&point = $&next_crosses" >> values.txt
  echo "r_{{case}}_p$&point = $&reruns" >> values.txt
  echo "k_{{case}}_p$&point = $&flipped" >> values.txt
  let point = point + 1
end
alter @i_strike{{node_index}}[exp] = [ 0 0 $&strike $&tau_rise $&strike $&tau_fall ]
