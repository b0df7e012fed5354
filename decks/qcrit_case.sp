* case {{case}}: {{polarity}} strike on {{node}} with {{when}}
{{set_inputs}}
{{vectors}}
let load_index = 0
while load_index < {{count}}
  let extra = extras[load_index]
  alter c_load = $&extra
  * the bracket starts from the last heavier load's charge where it upset, else from {{start_from}}
  let start = {{start}}
  if load_index > 0 & seen = 1
    let start = high
  end
  let low = 0
  let high = 0
  let charge = start
  if charge > charge_limit
    let charge = charge_limit
  end
  let doublings = 0
  let steps = 0
  let phase = 0
  let tmax = {{first_step}}
  let halvings = 0
  let none = 0
  let bisected = 0
  let tenth = 0
  let above = 0
  let handled = 0
  * phases: 0 bracket, 1 bisect, 4 and 5 the check a tenth of the bound above and below at half the
  * step, 6 the check of a none at its largest charge at half the step, 9 done
  while phase < 9
    let peak = {{sign}} * charge / (tau_fall - tau_rise)
    alter @i_strike{{node_index}}[exp] = [ 0 $&peak $&strike $&tau_rise $&strike $&tau_fall ]
    let stop = stops[load_index]
    let reruns = 0
    let done = 0
    while done = 0
      tran 0.1p $&stop 0 $&tmax
      meas tran written find v({{out}}) at=$&before
      if abs(written - {{quiet}}) > 0.1 * vdd
        echo "error case {{case}} load $&load_index: {{out}} sits at $&written V before the strike, not at {{quiet}} V" >> values.txt
        quit
      end
      let quiet = v({{out}})[0]
      let extreme = {{extreme}}(v({{out}}))
      let last = v({{out}})[length(v({{out}})) - 1]
      destroy $curplot

      * upset: the output moves by more than half of vdd from its quiescent level
      let upset = 0
      if {{level}} * (quiet - extreme) > vdd / 2
        let upset = 1
      end

      * a second crossing must be seen before the stop time
      let back = 1
      if {{level}} * (quiet - last) > vdd / 2
        let back = 0
      end
      if upset = 0 | back = 1
        let done = 1
      else
        let reruns = reruns + 1
        if reruns > {{reruns}}
{{once}}
        else
          let stop = 2 * stop
        end
      end
    end

    * the checks at half the step: above must upset and below must not, or the charge is bisected again
    * at that step from what the checks found; a check that fails at the last halving fails the job
    let handled = 0
    if phase = 6
      let handled = 1
      if upset = 0
        let phase = 9
      else
        if halvings >= {{halvings}}
{{unsettled_none}}
        end
        let none = 0
        let high = charge
        let low = 0
        let steps = 0
        let phase = 1
      end
    end
    if phase = 5 & handled = 0
      let handled = 1
      if above = 1 & upset = 0
        let phase = 9
      else
        if above = 0 & upset = 1
{{non_monotonic}}
        end
        if halvings >= {{halvings}}
{{unsettled}}
        end
        let steps = 0
        if upset = 1
          let high = charge
          let low = 0
          let phase = 1
        else
          let low = bisected + tenth
          let high = 0
          let charge = bisected + 10 * tenth
          let doublings = 0
          let phase = 0
          let handled = 2
        end
      end
    end
    if phase = 4 & handled = 0
      let handled = 2
      let above = upset
      let charge = bisected - tenth
      let phase = 5
    end

    * bracket, then bisection
    if phase = 0 & handled = 0
      if upset = 1
        let high = charge
        let phase = 1
      else
        let low = charge
        if doublings >= {{doublings}} | charge >= charge_limit
          * no upset at the limit: a none, with the largest charge tried, checked there at half the step
          let high = charge
          let none = 1
          let phase = 6
          let halvings = halvings + 1
          let tmax = tmax / 2
        else
          let doublings = doublings + 1
          let charge = 2 * charge
          if charge > charge_limit
            let charge = charge_limit
          end
        end
      end
    end
    if phase = 1 & handled = 0
      let handled = 1
      if upset = 1
        let high = charge
      else
        let low = charge
      end
      let steps = steps + 1
    end

    * the next charge of the bisection, or the check once its bracket is narrow enough
    if phase = 1
      let width = high - low
      if width < {{rel_tol}} * high | width < {{abs_tol}} | steps >= {{steps}}
        let bisected = high
        let tenth = {{bound_share}} * high
        if tenth < {{bound_floor}}
          let tenth = {{bound_floor}}
        end
        let halvings = halvings + 1
        let tmax = tmax / 2
        let charge = bisected + tenth
        let phase = 4
      else
        let charge = (low + high) / 2
      end
    end
  end

  * a bisection that ran out of steps leaves a bracket wider than its tolerance
  let converged = 0
  let width = high - low
  if width < {{rel_tol}} * high | width < {{abs_tol}}
    let converged = 1
  end

  * the step that the written value was found at: the last check ran at half of it
  let found_step = 2 * tmax

  let seen = 1
  if none = 1
    let seen = 0
  end
  echo "q_{{case}}_l$&load_index = $&high" >> values.txt
  echo "u_{{case}}_l$&load_index = $&seen" >> values.txt
  echo "n_{{case}}_l$&load_index = $&steps" >> values.txt
  echo "d_{{case}}_l$&load_index = $&doublings" >> values.txt
  echo "c_{{case}}_l$&load_index = $&converged" >> values.txt
  echo "s_{{case}}_l$&load_index = $&found_step" >> values.txt
  let load_index = load_index + 1
end
alter @i_strike{{node_index}}[exp] = [ 0 0 $&strike $&tau_rise $&strike $&tau_fall ]
