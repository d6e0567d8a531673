# Hand-written test input: MN of 1.26 um, whose dummy halves of 0.315 um are under the minimum

kit = "sky130"

[switch]
dummies = true

[switch.mn]
device  = "nfet_01v8_lvt"
w       = 1.26
l       = 0.15
fingers = 3

[switch.mp]
device  = "pfet_01v8"
w       = 6.0
l       = 0.35
fingers = 3
