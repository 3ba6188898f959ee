# Cells of a flavour that the sample does not have
kit = "asap7"
corner = "tt"
flavours = ["R"]
supplies = [0.70]
cells = ["INVx1"]

[flavour_cells]
SL = ["INVx2"]
