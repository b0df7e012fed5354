* feqcrit delay and slew: {{cell}} at {{corner}}, pass {{pass}}
.include header.spice
.include cells.spice

* supplies and inputs
{{supplies}}
{{inputs}}

xdut {{ports}}
{{loads}}

.control
set noaskquit
let vdd = {{vdd}}
{{arcs}}
quit
.endc
.end
