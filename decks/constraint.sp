* feqcrit setup, hold and pulse width: {{cell}} at {{corner}}
.include header.spice
.include cells.spice

* supplies, data and enable
{{supplies}}
v_{{data}} {{data}} 0 pulse(0 0 0 1p 1p 1 2)
* the enable is the sum of its write edge and a pulse source in series, so a pulse can stop short of vdd
v_{{enable}} {{enable}} enable_pulse pulse({{vdd}} {{vdd}} 0 1p 1p 1 2)
v_enable_pulse enable_pulse 0 pulse(0 0 0 1p 1p 1 2)

xdut {{ports}}
c_{{out}} {{out}} 0 {{load}}

.control
set noaskquit

* loop state lives in the const plot, since each transient's plot is destroyed
let point = 0
let enable_ramp = 0
let data_ramp = 0
let low = 0
let high = 0
let offset = 0
let phase = 0
let steps = 0
let reference = 0
let passed = 0
let found = 0
let pass = 0
let enable_mid = 0
let enable_start = 0
let data_mid = 0
let data_start = 0
let pulse_start = 0
let judge = 0
let stop = 0
let first = 0
let before = 0
let last = 0
let edge = 0
let top = 0
let flat = 0
let width = 0
{{blocks}}
quit
.endc
.end
