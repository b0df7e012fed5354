* feqcrit probe: {{cell}} at {{corner}}
.include header.spice
.include cells.spice

* supplies and inputs
{{supplies}}
{{inputs}}

xdut {{ports}}

* forcing resistors and probe sources, one per candidate node
{{nodes}}

.control
set noaskquit
{{states}}
quit
.endc
.end
