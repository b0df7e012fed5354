* capacitance of {{pin}} with {{when}}: over the whole swing, and from the first slew threshold to the delay threshold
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
meas tran t_rise integ i(v_{{pin}}) from={{rise_slew}} to={{rise_delay}}
meas tran t_fall integ i(v_{{pin}}) from={{fall_slew}} to={{fall_delay}}
let timing_rise = abs(t_rise) / ({{part}} * vdd)
let timing_fall = abs(t_fall) / ({{part}} * vdd)
echo "tr_{{pin}} = $&timing_rise" >> values.txt
echo "tf_{{pin}} = $&timing_fall" >> values.txt
destroy $curplot
alter @v_{{pin}}[pulse] = [ 0 0 0 1p 1p 1 2 ]
