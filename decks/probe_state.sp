* state {{state}}: {{when}}
{{set_inputs}}
op
{{levels}}
destroy $curplot
{{caps}}
{{forces}}
