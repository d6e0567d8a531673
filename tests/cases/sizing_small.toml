# Hand-written test input: a small switch with dummies, other devices than mux4.

kit = "sky130"

[switch]
dummies = true

[switch.mn]
device  = "nfet_01v8"
w       = 2.0
l       = 0.15
fingers = 1

[switch.mp]
device  = "pfet_01v8_lvt"
w       = 4.2
l       = 0.35
fingers = 3
