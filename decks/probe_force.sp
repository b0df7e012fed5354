alter v_force{{node}} dc = {{rail}}
alter r_force{{node}} = 1
op
{{outputs}}
destroy $curplot
alter r_force{{node}} = 1e15
