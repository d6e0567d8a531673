# ---------------------------------------------------------------------------
# bad_process.toml : limits file with a process the kit has no section for
# ---------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "xx_hot"
process = "xx"
vdd     = 1.2
temp    = 85
