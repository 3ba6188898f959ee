kit = "asap7"
corner = "tt"
signoff = "pifan_ci"
flavours = ["R"]
supplies = [0.70]
cells = ["INVx1"]
