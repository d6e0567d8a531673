# Hand-written test input: the mux4 devices with the dummies left out.

kit = "sky130"

[switch]
dummies = false

[switch.mn]
device  = "nfet_01v8_lvt"
w       = 3.0
l       = 0.15
fingers = 1

[switch.mp]
device  = "pfet_01v8"
w       = 3.0
l       = 0.35
fingers = 1
