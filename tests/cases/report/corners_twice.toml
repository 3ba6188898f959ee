# Two corners whose lib patterns both name the 0.70 V libraries
[[corner]]
name = "tt"
lib = ["build/liberty/pifan_tt_0p70v_25c_*.lib"]

[[corner]]
name = "tt_again"
lib = ["build/liberty/pifan_tt_*.lib"]
