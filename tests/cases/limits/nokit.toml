# ---------------------------------------------------------------------------
# nokit.toml : limits file naming a kit that does not exist
# ---------------------------------------------------------------------------

kind = "analog"
kit  = "nokit"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27
