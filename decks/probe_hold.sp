* state {{state}}: {{when}}, written by the enable's fall
{{state_lines}}
tran 1p {{settle}} 0 2p
{{levels}}
destroy $curplot
{{forces}}
