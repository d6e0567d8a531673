# Hand-written test input: MP names a device that the tool does not know

kit = "sky130"

[switch]
dummies = true

[switch.mn]
device  = "nfet_01v8_lvt"
w       = 6.0
l       = 0.15
fingers = 3

[switch.mp]
device  = "pfet_01v8_xyz"
w       = 6.0
l       = 0.35
fingers = 3
