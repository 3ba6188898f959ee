# The corners of corners.toml with the committed sample that the rebuilt check compares
[[corner]]
name = "tt"
lib = ["build/liberty/pifan_tt_0p70v_25c_*.lib"]

[[corner]]
name = "ss"
lib = ["build/liberty/pifan_ss_0p63v_100c_*.lib"]

[[rebuilt]]
committed = "doc/samples/pifan_ss_*.lib"
built = "build/liberty/pifan_ss_0p63v_100c_R.lib"
