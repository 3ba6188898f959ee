# The kit corner alone, which names no 0.80 V library
[[corner]]
name = "tt"
lib = ["build/liberty/pifan_tt_0p70v_25c_*.lib"]
