# Hand-written test input: MN fingers 0.415 um wide, just under the kit's 0.42 um

kit = "sky130"

[switch]
dummies = true

[switch.mn]
device  = "nfet_01v8_lvt"
w       = 1.245
l       = 0.15
fingers = 3

[switch.mp]
device  = "pfet_01v8"
w       = 6.0
l       = 0.35
fingers = 3
