# Corners of a signoff configuration, cut to what the histogram report reads: the kit corner,
# one supply with no kit table, and the ss and ff corners, whose process, supply and
# temperature come from the limits file
[[corner]]
name = "tt"
lib = ["build/liberty/pifan_tt_0p70v_25c_*.lib"]

[[corner]]
name = "tt_0p80v"
process = "tt"
vdd = 0.80
temp = 25
lib = ["build/liberty/pifan_tt_0p80v_25c_*.lib"]
unlike_kit = "the kit ships tt Liberty at 0.70 V only"

[[corner]]
name = "tt_0p50v"
process = "tt"
vdd = 0.50
temp = 25
unlike_kit = "the kit ships tt Liberty at 0.70 V only"

[[corner]]
name = "ss"
lib = ["build/liberty/pifan_ss_0p63v_100c_*.lib"]

[[corner]]
name = "ff"
lib = ["build/liberty/pifan_ff_0p77v_0c_*.lib"]
