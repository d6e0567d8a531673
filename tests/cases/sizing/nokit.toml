# Hand-written test input: a kit that is not on this machine

kit = "nokit"

[switch]
dummies = true

[switch.mn]
device  = "nfet_01v8_lvt"
w       = 6.0
l       = 0.15
fingers = 3

[switch.mp]
device  = "pfet_01v8"
w       = 6.0
l       = 0.35
fingers = 3
