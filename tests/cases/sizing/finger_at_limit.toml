# Hand-written test input: MN fingers exactly 4 um wide, the widest allowed

kit = "sky130"

[switch]
dummies = true

[switch.mn]
device  = "nfet_01v8_lvt"
w       = 12.0
l       = 0.15
fingers = 3

[switch.mp]
device  = "pfet_01v8"
w       = 6.0
l       = 0.35
fingers = 3
