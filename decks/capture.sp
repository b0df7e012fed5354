* feqcrit capture: {{cell}} at {{corner}}, D held at {{data}} by inv_1 with {{load}} F on its net
.include header.spice
.include cells.spice

* supplies, the driver's input and the clock, which feqcrit moves with alter between runs
{{supplies}}
{{sources}}

xdriver {{driver_ports}}
c_data {{data_net}} 0 {{extra}}
xdut {{ports}}
c_{{out}} {{out}} 0 {{out_load}}

* the strike on D, at zero until a run arms it
i_strike 0 {{data_net}} exp(0 0 1n {{tau_rise}} 1n {{tau_fall}})
.end
