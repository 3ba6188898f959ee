# signoff/pifan_ci_corners.toml with INVx4_ASAP7_75t_R left out of [library], no lib at ff, and
# a corner at the ss supply that is named and heated as no kit corner is
kind = "models"
kit = "asap7"

[[corner]]
name = "ss"
process = "ss"
vdd = 0.63
temp = 100
lib = ["build/liberty/pifan_ss_0p63v_100c_R.lib"]

[[corner]]
name = "ff"
process = "ff"
vdd = 0.77
temp = 0

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.63
temp = 25

[library]
cells = ["INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"]
