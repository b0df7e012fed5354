* feqcrit pins: {{cell}} at {{corner}}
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
{{caps}}
{{maxcaps}}
quit
.endc
.end
