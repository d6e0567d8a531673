# Hand-written test input: a sizing file cut off in the middle of a table

kit = "sky130"

[switch]
dummies = true

[switch.mn]
device  = "nfet_01v8_lvt"
w       = 6.0
l       = 
