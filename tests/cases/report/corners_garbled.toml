# A corner table that is not closed
[[corner]
name = "tt"
lib = ["build/liberty/pifan_tt_0p70v_25c_*.lib"]
