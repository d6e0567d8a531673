# ---------------------------------------------------------------------------
# no_corners.toml : limits file without corners
# ---------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"
