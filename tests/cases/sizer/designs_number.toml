# A designs key that is not a file name
name = "small_chain"
designs = 3
stages = 2
branching = [1]
driver_fanout = 4
load = 16
reference_vdd = 0.70
energy_cut = 0.30
