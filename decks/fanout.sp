* Pifan fanout testbench: {{cell}} in a chain that fans out {{fanout}} at every stage, {{vdd}} V
* Two shaping stages each drive {{fanout}} inputs, one of them the next stage, so the
* inverter under test (a to y) sees the input slope of a stage with its own fanout. It
* drives {{fanout}} copies of itself, each with a load of its own. The input rises,
* settles, then falls, so one run gives both tpHL and tpLH.

.include "{{model_card}}"
.include "{{cell_netlist}}"
.temp {{temp}}
.options {{options}}

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vin {{input_node}} 0 pwl({{input_wave}})
{{shaping}}
xdut vss vdd a y {{cell}}
{{loads}}

.tran {{step}} {{tran_stop}} 0 {{step}}
.meas tran tphl trig v(a) val={{half}} rise=1 targ v(y) val={{half}} fall=1
.meas tran tplh trig v(a) val={{half}} fall=1 targ v(y) val={{half}} rise=1

.end
