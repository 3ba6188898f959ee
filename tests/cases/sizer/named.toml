# A problem with no designs key, written under its name
name = "small_chain"
stages = 2
branching = [1]
driver_fanout = 4
load = 16
reference_vdd = 0.70
energy_cut = 0.30
