# Hand-written test input: MN with four fingers, so source and drain would differ

kit = "sky130"

[switch]
dummies = true

[switch.mn]
device  = "nfet_01v8_lvt"
w       = 8.0
l       = 0.15
fingers = 4

[switch.mp]
device  = "pfet_01v8"
w       = 6.0
l       = 0.35
fingers = 3
