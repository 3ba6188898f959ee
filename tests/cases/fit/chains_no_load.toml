# A chain without its load
[[chain]]
name = "no_load"
driver_fanout = 2
sizes = [1, 3]
supplies = [0.70]
