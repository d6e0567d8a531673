# Hand-written test input: MP names an NMOS

kit = "sky130"

[switch]
dummies = true

[switch.mn]
device  = "nfet_01v8_lvt"
w       = 6.0
l       = 0.15
fingers = 3

[switch.mp]
device  = "nfet_01v8"
w       = 6.0
l       = 0.35
fingers = 3
