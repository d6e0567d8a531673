# Hand-written test input: no [switch.mp] table

kit = "sky130"

[switch]
dummies = true

[switch.mn]
device  = "nfet_01v8_lvt"
w       = 6.0
l       = 0.15
fingers = 3
