# A key that chains do not have
[[chain]]
name = "unknown_key"
driver_fanout = 2
sizes = [1, 3]
load = 9
bound_percent = 20
supplies = [0.70]
