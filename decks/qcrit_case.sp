* case {{case}}: {{polarity}} strike on {{node}} with {{when}}
{{set_inputs}}
{{vectors}}
let load_index = 0
let chain = 0
while load_index < {{count}}
  let extra = extras[load_index]
  alter c_load = $&extra
  * the bracket: around the stage's guess from known loads either side, else around the charge
  * extrapolated in load from the last two heavier loads of this session that upset, both ends run and
  * widened by doubling where the guess is wrong; else from the last heavier load's charge where it
  * upset, else from {{start_from}}
  let guess = guesses[load_index]
  if guess = 0 & chain > 1
    let guess = q_last + (q_last - q_before) * (loads[load_index] - l_last) / (l_last - l_before)
  end
  let start = {{start}}
  if load_index > 0 & seen = 1
    let start = high
  end
  let low = 0
  let high = 0
  let charge = start
  let phase = 0
  if guess > 0
    * an upper end past the limit is struck at the limit, and the lower end stays below it
    if guess * (1 + {{spread}}) > charge_limit
      let guess = charge_limit / (1 + {{spread}})
    end
    let spread = {{spread}} * guess
    let charge = guess + spread
    let phase = -1
  end
  if charge > charge_limit
    let charge = charge_limit
  end
  let doublings = 0
  let steps = 0
  let transients = 0
  while phase < 2
    if charge > charge_limit
      echo "error case {{case}} load $&load_index: a strike of $&charge C lies above the charge limit" >> values.txt
      quit
    end
    let peak = {{sign}} * charge / (tau_fall - tau_rise)
    alter @i_strike{{node_index}}[exp] = [ 0 $&peak $&strike $&tau_rise $&strike $&tau_fall ]
    let stop = stops[load_index]
    let reruns = 0
    let done = 0
    while done = 0
      tran 0.1p $&stop 0 {{tmax}}
      let transients = transients + 1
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

    if phase = 0
      if upset = 1
        let high = charge
        let phase = 1
      else
        let low = charge
        if doublings >= {{doublings}} | charge >= charge_limit
          * no upset at the limit: written as none, with the largest charge tried
          let high = charge
          let phase = 3
        else
          let doublings = doublings + 1
          let charge = 2 * charge
          if charge > charge_limit
            let charge = charge_limit
          end
        end
      end
    else
      if phase = 1
        if upset = 1
          let high = charge
        else
          let low = charge
        end
        let steps = steps + 1
      else
        if phase = -1
          * the guess's upper end: an upset closes the bracket's top, and the lower end is run next unless
          * a miss below already closed it; no upset raises the end by twice the last step
          if upset = 1
            let high = charge
            if low > 0
              let phase = 1
            else
              let phase = -2
              let charge = guess - spread
              if charge <= 0
                let low = 0
                let phase = 1
              end
            end
          else
            let low = charge
            if doublings >= {{doublings}} | charge >= charge_limit
              * no upset at the limit: written as none, with the largest charge tried
              let high = charge
              let phase = 3
            else
              let doublings = doublings + 1
              let spread = 2 * spread
              let charge = low + spread
              if charge > charge_limit
                let charge = charge_limit
              end
            end
          end
        else
          * the guess's lower end: no upset closes the bracket; an upset lowers the end by twice the last step
          if upset = 0
            let low = charge
            let phase = 1
          else
            let high = charge
            let spread = 2 * spread
            let charge = high - spread
            if charge <= 0
              let low = 0
              let phase = 1
            end
          end
        end
      end
    end

    if phase = 1
      let width = high - low
      if width < {{rel_tol}} * high | width < {{abs_tol}} | steps >= {{steps}}
        let phase = 2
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

  let seen = 1
  if phase = 3
    let seen = 0
    let chain = 0
  else
    let q_before = q_last
    let l_before = l_last
    let q_last = high
    let l_last = loads[load_index]
    let chain = chain + 1
  end
  echo "q_{{case}}_l$&load_index = $&high" >> values.txt
  echo "u_{{case}}_l$&load_index = $&seen" >> values.txt
  echo "n_{{case}}_l$&load_index = $&steps" >> values.txt
  echo "d_{{case}}_l$&load_index = $&doublings" >> values.txt
  echo "c_{{case}}_l$&load_index = $&converged" >> values.txt
  echo "t_{{case}}_l$&load_index = $&transients" >> values.txt
  let load_index = load_index + 1
end
alter @i_strike{{node_index}}[exp] = [ 0 0 $&strike $&tau_rise $&strike $&tau_fall ]
