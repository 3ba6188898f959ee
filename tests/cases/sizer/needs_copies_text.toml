# A needs_copies key that is not true or false
name = "small_chain"
needs_copies = "yes"
stages = 2
branching = [1]
driver_fanout = 4
load = 16
reference_vdd = 0.70
energy_cut = 0.30
