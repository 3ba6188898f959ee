# A sample with cells of one flavour beside the common ones
kit = "asap7"
corner = "tt"
flavours = ["R", "L"]
supplies = [0.70]
cells = ["INVx1"]

[flavour_cells]
R = ["INVx2", "INVx1"]
