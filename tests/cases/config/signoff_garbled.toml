kit = "asap7"
corner = "tt"
signoff = "pifan ci/../x"
flavours = ["R"]
supplies = [0.70]
cells = ["INVx1"]
