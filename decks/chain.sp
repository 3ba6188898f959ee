* Pifan chain: {{name}}, {{stage_count}} stages of {{cell}} at {{vdd}} V
* A stage of size x is x parallel copies of the cell (nfin and capacitors times x,
* resistors over x). Two shaping stages that each fan out {{driver_fanout}} drive stage 1.
* The chain stages draw from vddc alone, so its charge is the chain's own energy.

.include "{{model_card}}"
.include "{{cell_netlist}}"
.temp {{temp}}
.options {{options}}

vvdd vdd 0 {{vdd}}
vvddc vddc 0 {{vdd}}
vvss vss 0 0
vin in 0 pwl({{input_wave}})
{{instances}}

.tran {{step}} {{tran_stop}} 0 {{step}}
{{measures}}
.meas tran q_chain integ i(vvddc) from=0 to={{tran_stop}}

.end
