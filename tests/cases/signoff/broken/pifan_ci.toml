# signoff/pifan_ci.toml with INVx4_ASAP7_75t_R left out of [library], no lib at ff, and
# a corner at the ss supply that is named and heated as no kit corner is
include = "signoff/pifan.limits.toml"

[[corner]]
name = "tt"
lib = ["build/liberty/pifan_tt_0p70v_25c_R.lib", "build/liberty/pifan_tt_0p70v_25c_L.lib",
       "build/liberty/pifan_tt_0p70v_25c_SL.lib"]

[[corner]]
name = "ss"
lib = ["build/liberty/pifan_ss_0p63v_100c_R.lib"]

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.63
temp = 25

[library]
cells = [
  "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx5_ASAP7_75t_R",
  "INVx8_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "INVx1_ASAP7_75t_L",
  "INVx4_ASAP7_75t_L", "NAND2xp33_ASAP7_75t_L", "INVx1_ASAP7_75t_SL", "INVx4_ASAP7_75t_SL",
  "AOI22xp5_ASAP7_75t_SL"
]
