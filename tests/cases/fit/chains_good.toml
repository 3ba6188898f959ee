# Two chains that read
[[chain]]
name = "two_stages"
driver_fanout = 2
sizes = [1, 3]
load = 12
supplies = [0.70]

[[chain]]
name = "branched"
driver_fanout = 4
sizes = [1, 2, 5]
branching = [1, 3]
load = 20
load_fanout = 2
supplies = [0.70, 0.55]
