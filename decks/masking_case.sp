* case {{case}}: {{polarity}} strike on {{node}} with {{when}}, masked in DC, at the charge limit
{{set_inputs}}
{{vectors}}
let beyond = 0
let toward = 0
let away = 0
let peak = {{sign}} * charge_limit / (tau_fall - tau_rise)
alter @i_strike{{node_index}}[exp] = [ 0 $&peak $&strike $&tau_rise $&strike $&tau_fall ]
let load_index = 0
while load_index < {{count}}
  let extra = extras[load_index]
  alter c_load = $&extra
  let stop = stops[load_index]
  tran 0.1p $&stop 0 {{tmax}}
  meas tran written find v({{out}}) at=$&before
  if abs(written - {{quiet}}) > 0.1 * vdd
    echo "error case {{case}} load $&load_index: {{out}} sits at $&written V before the strike, not at {{quiet}} V" >> values.txt
    quit
  end
  let quiet = v({{out}})[0]
  let extreme = {{extreme}}(v({{out}}))
  let beyond = {{beyond}}(v({{out}}))
  destroy $curplot

  * how far the output moved toward the other rail, and away from it, which is no upset however far
  let toward = {{level}} * (quiet - extreme)
  let away = {{level}} * (beyond - quiet)
  let upset = 0
  if toward > vdd / 2
    let upset = 1
  end
  echo "u_{{case}}_l$&load_index = $&upset" >> values.txt
  echo "x_{{case}}_l$&load_index = $&toward" >> values.txt
  echo "y_{{case}}_l$&load_index = $&away" >> values.txt
  let load_index = load_index + 1
end
alter @i_strike{{node_index}}[exp] = [ 0 0 $&strike $&tau_rise $&strike $&tau_fall ]
