# signoff/pifan_ci.toml as one configuration of the tt, ss and ff samples, whose cells differ by corner
include = "signoff/pifan.limits.toml"

[[corner]]
name = "tt"
lib = ["build/liberty/pifan_tt_0p70v_25c_R.lib", "build/liberty/pifan_tt_0p70v_25c_L.lib",
       "build/liberty/pifan_tt_0p70v_25c_SL.lib"]

[[corner]]
name = "ss"
lib = ["build/liberty/pifan_ss_0p63v_100c_R.lib"]

[[corner]]
name = "ff"
lib = ["build/liberty/pifan_ff_0p77v_0c_R.lib"]

[library]
cells = [
  "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx5_ASAP7_75t_R",
  "INVx8_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "INVx1_ASAP7_75t_L",
  "INVx4_ASAP7_75t_L", "NAND2xp33_ASAP7_75t_L", "INVx1_ASAP7_75t_SL", "INVx4_ASAP7_75t_SL",
  "AOI22xp5_ASAP7_75t_SL"
]
