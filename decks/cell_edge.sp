* Pifan cell edge: {{cell}} {{input}} {{input_edge}} to {{output}}, {{slew_ps}} ps, {{load_ff}} fF at {{vdd}} V
* The input is a straight ramp whose 10-90% time is the slew, as in the Liberty tables.

.include "{{model_card}}"
.include "{{cell_netlist}}"
.temp {{temp}}
.options {{options}}

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vin {{input_node}} 0 pwl(0 {{v0}} {{ramp}} {{v1}})
{{side_sources}}
xdut {{connections}} {{cell}}
cload {{output_node}} 0 {{load}}

* Keep only what the measures read: a run in control mode otherwise stores every node
.save v({{input_node}}) v({{output_node}}) i(vvdd) i(vin)
.tran {{step}} {{tran_stop}} 0 {{step}}
.meas tran t_in when v({{input_node}})={{input_level}} {{input_cross}}=1
.meas tran t_out when v({{output_node}})={{output_level}} {{output_cross}}=1
.meas tran q_vdd integ i(vvdd) from=0 to={{stop}}
.meas tran q_in integ i(vin) from=0 to={{stop}}
* A measure cannot end at another measure, so the threshold charge ends at the ramp's own crossing time
.meas tran q_in_threshold integ i(vin) from=0 to={{input_cross_time}}
.meas tran v_start find v({{output_node}}) at=0
.meas tran v_end find v({{output_node}}) at={{stop}}

* A measure cannot find the last crossing before another one, so the transition is read
* from the output waveform that this run writes. Quit ends the run before batch mode repeats it.
.control
set filetype=binary
run
write {{raw_file}} v({{output_node}})
quit
.endc

.end
