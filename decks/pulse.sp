* feqcrit pulses: {{cell}} at {{corner}}, {{stage}}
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
let half = {{vdd}} / 2
let tau_rise = {{tau_rise}}
let tau_fall = {{tau_fall}}
let strike = {{time}}
let before = {{time}} - 2p

* loop state lives in the const plot, since each transient's plot is destroyed
let point = 0
let extra = 0
let charge = 0
let peak = 0
let stop = 0
let reruns = 0
let done = 0
let quiet = 0
let extreme = 0
let last = 0
let next_quiet = 0
let next_extreme = 0
let next_last = 0
let crosses = 0
let back = 0
let next_crosses = 0
let next_back = 0
let width = 0
let next_width = 0
let height = 0
let written = 0
let flipped = 0
let late_at = 0
{{cases}}
quit
.endc
.end
