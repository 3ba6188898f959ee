reference = "INVx1"
flavours = ["R"]
nominal_vdd = 0.70
fanouts = [1, 2, 3]
held_out_fanouts = [5]
supply_fanout = 4
supplies = [0.5, 0.6, 0.7, 0.8]
held_out_supplies = [0.65]
tolerance_percent = 10
chain_driver_fanouts = [1, 2]
chain_fanouts = [1, 2]
chain_load_fanouts = [1]
chain_supplies = [0.5]
chain_supply_fanouts = [1, 2, 4]
chain_neighbour_ratio = 8
