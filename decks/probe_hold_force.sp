alter v_hold{{node}} dc = {{rail}}
alter @v_gate{{node}}[pulse] = [ 0 1 {{settle}} 1p 1p 1 2 ]
tran 1p {{stop}} 0 2p
{{outputs}}
destroy $curplot
alter @v_gate{{node}}[pulse] = [ 0 0 0 1p 1p 1 2 ]
