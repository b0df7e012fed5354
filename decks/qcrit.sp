* feqcrit critical charge: {{cell}} at {{corner}}, {{stage}}
.include header.spice
.include cells.spice

* supplies and inputs
{{supplies}}
{{inputs}}

xdut {{ports}}
{{next}}
c_load {{out}} 0 1f

* strike sources, all at zero until a case arms one
{{strikes}}

.control
set noaskquit
let vdd = {{vdd}}
let tau_rise = {{tau_rise}}
let tau_fall = {{tau_fall}}
let strike = {{time}}
let before = {{time}} - 2p
let charge_limit = {{charge_limit}}

* loop state lives in the const plot, since each transient's plot is destroyed
let load_index = 0
let extra = 0
let low = 0
let high = 0
let charge = 0
let doublings = 0
let steps = 0
let phase = 0
let peak = 0
let stop = 0
let reruns = 0
let done = 0
let quiet = 0
let extreme = 0
let last = 0
let upset = 0
let back = 0
let width = 0
let converged = 0
let seen = 0
let start = 0
let written = 0
let tmax = 0
let halvings = 0
let none = 0
let bisected = 0
let tenth = 0
let above = 0
let handled = 0
let found_step = 0
{{cases}}
quit
.endc
.end
