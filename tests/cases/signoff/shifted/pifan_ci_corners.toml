# signoff/pifan_ci_corners.toml whose ff corner lies 10 mV above the specification's supply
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
vdd = 0.78
temp = 0
lib = ["build/liberty/pifan_ff_0p77v_0c_R.lib"]

[library]
cells = ["INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
