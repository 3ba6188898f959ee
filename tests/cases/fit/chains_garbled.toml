# A list that is not closed
[[chain]]
name = "garbled"
sizes = [1, 3
