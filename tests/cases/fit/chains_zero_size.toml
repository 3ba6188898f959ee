# A stage of no size
[[chain]]
name = "zero_size"
driver_fanout = 2
sizes = [1, 0, 4]
load = 12
supplies = [0.70]
