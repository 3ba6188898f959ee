* Pifan pin capacitance: {{driver}} driving {{cell}} {{input}} {{input_edge}} [{{when}}], {{load_ff}} fF at {{vdd}} V
* The driver's input is a straight ramp whose 10-90% time is {{slew_ps}} ps, and the
* cell's output drives an ideal capacitor. Side copies of the cell share the pin, each
* driving a capacitor of its own. The solver reads this deck as ngspice runs it.

.include "{{model_card}}"
.include "{{cell_netlist}}"
.temp {{temp}}
.options {{options}}

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vin in 0 pwl(0 {{v0}} {{ramp}} {{v1}})
{{side_sources}}
xdriver {{driver_connections}} {{driver}}
xdut {{connections}} {{cell}}
cload out 0 {{load}}
{{side_copies}}
.tran {{step}} {{tran_stop}} 0 {{step}}
.meas tran t_in when v(in)={{input_level}} {{input_cross}}=1
.meas tran t_pin when v(pin)={{pin_level}} {{pin_cross}}=1
.meas tran t_out when v(out)={{output_level}} {{output_cross}}=1

.end
