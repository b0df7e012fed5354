* capacitance of {{pin}} with {{when}}
{{set_inputs}}
{{set_loads}}
alter @v_{{pin}}[pulse] = [ {{from}} {{to}} {{delay}} {{ramp}} {{ramp}} {{width}} {{period}} ]
tran {{step}} {{stop}} 0 {{tmax}}
meas tran q_rise integ i(v_{{pin}}) from={{rise_from}} to={{rise_to}}
meas tran q_fall integ i(v_{{pin}}) from={{fall_from}} to={{fall_to}}
let cap_rise = abs(q_rise) / vdd
let cap_fall = abs(q_fall) / vdd
echo "cr_{{pin}} = $&cap_rise" >> values.txt
echo "cf_{{pin}} = $&cap_fall" >> values.txt
destroy $curplot
alter @v_{{pin}}[pulse] = [ 0 0 0 1p 1p 1 2 ]
