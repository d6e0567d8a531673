# Hand-written test input: MN length 0.145 um, just under the kit's 0.15 um

kit = "sky130"

[switch]
dummies = true

[switch.mn]
device  = "nfet_01v8_lvt"
w       = 6.0
l       = 0.145
fingers = 3

[switch.mp]
device  = "pfet_01v8"
w       = 6.0
l       = 0.35
fingers = 3
