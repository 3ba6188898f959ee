# A designs key that would leave build/sizer
name = "small_chain"
designs = "../small_designs"
stages = 2
branching = [1]
driver_fanout = 4
load = 16
reference_vdd = 0.70
energy_cut = 0.30
