# A branching below 1
[[chain]]
name = "low_branching"
driver_fanout = 2
sizes = [1, 3, 9]
branching = [1, 0.5]
load = 27
supplies = [0.70]
