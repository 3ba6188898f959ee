* Pifan multiple-input switching: {{cell}} {{inputs}} {{input_edge}} to {{output}}, skew {{skew_ps}} ps, {{slew_ps}} ps, {{load_ff}} fF at {{vdd}} V
* Each input of the set is a straight ramp whose 10-90% time is the slew, and the skew is
* the time between the 50% crossings of neighbouring inputs. The solver reads this deck as ngspice runs it.

.include "{{model_card}}"
.include "{{cell_netlist}}"
.temp {{temp}}
.options {{options}}

vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{set_sources}}
{{held_sources}}
xdut {{connections}} {{cell}}
cload {{output_node}} 0 {{load}}

.save {{saved}}
.tran {{step}} {{tran_stop}} 0 {{step}}
{{input_measures}}
.meas tran t_out when v({{output_node}})={{output_level}} {{output_cross}}=1
* The output's final edge: the last crossing of each slew threshold
.meas tran t_near when v({{output_node}})={{near_level}} {{output_cross}}=last
.meas tran t_far when v({{output_node}})={{far_level}} {{output_cross}}=last

.end
