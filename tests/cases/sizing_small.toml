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

# ---------------------------------------------------------------------------
# booster
# ---------------------------------------------------------------------------
# Standard-threshold devices. CB is a thin-oxide MOS capacitor, gate on the
# top plate and diffusion on the bottom plate. The cascode keeps the pull-down
# within 1.95 V drain-source while the gate falls from Vin + VDD, because the
# weak, long pull-down holds its node near VDD minus a threshold.

[booster.top_charge]
device  = "pfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[booster.top_switch]
device  = "pfet_01v8"
w       = 2.0
l       = 0.15
fingers = 1

[booster.gate_hold]
device  = "pfet_01v8"
w       = 0.42
l       = 0.15
fingers = 1

[booster.gate_set]
device  = "pfet_01v8"
w       = 0.42
l       = 0.15
fingers = 1

[booster.gate_release]
device  = "nfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[booster.gate_keep]
device  = "nfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[booster.bottom_charge]
device  = "nfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[booster.bottom_switch]
device  = "nfet_01v8"
w       = 2.0
l       = 0.15
fingers = 1

[booster.cascode]
device  = "nfet_01v8"
w       = 4.0
l       = 0.15
fingers = 1

[booster.pulldown]
device  = "nfet_01v8"
w       = 0.42
l       = 1.0
fingers = 1

[booster.cb]
device  = "nfet_01v8"
w       = 12.0
l       = 4.0
fingers = 3

# ---------------------------------------------------------------------------
# driver
# ---------------------------------------------------------------------------
# en to phi through two inverters, and to phib through the first inverter and
# a pass gate that is always on, so that the two edges are matched.

[driver.inv_n]
device  = "nfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[driver.inv_p]
device  = "pfet_01v8"
w       = 2.0
l       = 0.15
fingers = 1

[driver.phi_n]
device  = "nfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[driver.phi_p]
device  = "pfet_01v8"
w       = 2.0
l       = 0.15
fingers = 1

[driver.pass_n]
device  = "nfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[driver.pass_p]
device  = "pfet_01v8"
w       = 2.0
l       = 0.15
fingers = 1

[dummy_booster.top_charge]
device  = "pfet_01v8"
w       = 1.0
l       = 0.35
fingers = 1

[dummy_booster.join]
device  = "pfet_01v8_lvt"
w       = 1.0
l       = 0.35
fingers = 1

[dummy_booster.gate_set]
device  = "pfet_01v8"
w       = 0.42
l       = 1.0
fingers = 1

[dummy_booster.gate_release]
device  = "nfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[dummy_booster.gate_keep]
device  = "nfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[dummy_booster.bottom_charge]
device  = "nfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[dummy_booster.bottom_n]
device  = "nfet_01v8_lvt"
w       = 3.0
l       = 0.15
fingers = 1

[dummy_booster.bottom_p]
device  = "pfet_01v8_lvt"
w       = 6.0
l       = 0.35
fingers = 3

[dummy_booster.cascode]
device  = "nfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[dummy_booster.pulldown]
device  = "nfet_01v8"
w       = 0.42
l       = 1.0
fingers = 1

[dummy_booster.cb]
device  = "nfet_01v8"
w       = 9.0
l       = 4.0
fingers = 3

[dummy_booster.release_lift]
device  = "nfet_01v8"
w       = 2.0
l       = 0.15
fingers = 1

[dummy_booster.release_hold]
device  = "nfet_01v8"
w       = 2.0
l       = 0.15
fingers = 1

[dummy_booster.release_input]
device  = "nfet_01v8"
w       = 2.0
l       = 0.15
fingers = 1

[timer.pre_n]
device  = "nfet_01v8"
w       = 0.42
l       = 0.15
fingers = 1

[timer.pre_p]
device  = "pfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[timer.delay_n]
device  = "nfet_01v8"
w       = 0.42
l       = 0.15
fingers = 1

[timer.delay_cap]
device  = "nfet_01v8"
w       = 2.5
l       = 1.0
fingers = 1

[timer.delay_p]
device  = "pfet_01v8"
w       = 0.42
l       = 0.15
fingers = 1

[timer.lead_n]
device  = "nfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[timer.lead_p]
device  = "pfet_01v8"
w       = 2.0
l       = 0.15
fingers = 1

[timer.phase_n]
device  = "nfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[timer.phase_p]
device  = "pfet_01v8"
w       = 2.0
l       = 0.15
fingers = 1

[timer.end_n]
device  = "nfet_01v8"
w       = 0.42
l       = 0.15
fingers = 1

[timer.end_cap]
device  = "nfet_01v8"
w       = 2.5
l       = 1.0
fingers = 1

[timer.tail]
device  = "nfet_01v8"
w       = 0.42
l       = 4.0
fingers = 1

[timer.end_p]
device  = "pfet_01v8"
w       = 0.42
l       = 0.15
fingers = 1

[timer.nand_na]
device  = "nfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[timer.nand_nb]
device  = "nfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[timer.nand_pa]
device  = "pfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[timer.nand_pb]
device  = "pfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[timer.lift_n]
device  = "nfet_01v8"
w       = 1.0
l       = 0.15
fingers = 1

[timer.lift_p]
device  = "pfet_01v8"
w       = 2.0
l       = 0.15
fingers = 1
