# ---------------------------------------------------------------------------
# garbled.toml : limits file that is not valid TOML
# ---------------------------------------------------------------------------

kind = "analog"
kit = "sky130"
[[corner]
name = "tt"
