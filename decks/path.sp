* Pifan path: {{name}} at {{vdd}} V
* The stages of a timed path on the kit netlists, driven by a straight ramp that rises,
* settles and falls, into an ideal capacitor or, on a path that ends on input pins, into
* those pins alone.

.include "{{model_card}}"
.include "{{cell_netlist}}"
.temp {{temp}}
.options {{options}}

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vin in 0 pwl({{input_wave}})
{{ties}}
{{stages}}
{{load}}

.tran {{step}} {{tran_stop}} 0 {{step}}
.meas tran t_rise trig v(in) val={{half}} rise=1 targ v(out) val={{half}} {{rise_cross}}=1
.meas tran t_fall trig v(in) val={{half}} fall=1 targ v(out) val={{half}} {{fall_cross}}=1

* Stage nets at 50%, in to out
{{crossings}}
.end
