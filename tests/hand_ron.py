# ---------------------------------------------------------------------------
# hand_ron.py : textbook Ron of the switch core's MN, by hand
# ---------------------------------------------------------------------------
# Fundamentals of Electronic Circuits, section 3.5, equation 3.5.1:
#   Ron = 1 / (kp * (W/L) * (Vgs - Vth))
# At vin = 0 V the source and bulk are both at 0 V, so there is no body effect,
# and the boosted gate gives Vgs = 1.2 V. MP sees Vsg = 0 there and is off.
#
# kp and Vth are the vth0 and u0 of the kit's model card for nfet_01v8_lvt in
# the bin that holds one 3 um finger at L = 0.15 um (continuous models, bin 32
# for widths of 1 to 3 um, tt), with the bin's length and width terms applied
# (binunit 2, lengths in m):
#   Leff = 0.15 um - 2 * lint (12.025 nm) = 0.12595 um
#   Weff = 3 um - 2 * wint (26 nm)        = 2.948 um
#   Vth  = vth0 + lvth0/Leff + wvth0/Weff + pvth0/(Leff*Weff)
#        = 0.47843 - 0.25801 - 0.11945 + 0.13535 = 0.2363 V
#   u0   = 0.039556 - 0.027582 - 0.011757 + 0.013392 = 0.013609 m2/Vs
#   Cox  = 3.9 * 8.854e-12 / 4.148e-9 = 8.325e-3 F/m2
#   kp   = u0 * Cox = 1.1329e-4 A/V2
# This is a long-channel reading of the card. The device's constant-current
# threshold in the lookup tables is higher (about 0.6 V at tt), and mobility
# degradation, velocity saturation and short-channel terms are left out, so
# the figure is a check against a factor of two, not a prediction.
KP = 1.1329e-4
VTH = 0.2363
W, L = 9.0, 0.15
VGS = 1.2
RON_CHANNEL = 1 / (KP * W / L * (VGS - VTH))            # 152.6 ohm

# Contacts in series: each 3 um finger strip holds 8 licons (0.17 um cuts at
# 0.34 um pitch, 0.06 um from the ends). The kit's Magic extraction rules give
# an n-diffusion contact 185 ohm. MN's 3 fingers have 2 source and 2 drain
# strips: 185 / 16 on each side.
R_CONTACT = 2 * 185 / 16                                 # 23.1 ohm
RON_HAND = RON_CHANNEL + R_CONTACT                       # 175.8 ohm

# a factor of two either way, or a swapped sense, falls outside
BOUND = (0.7, 1.4)


def within_bound(measured, hand):
    return BOUND[0] <= measured / hand <= BOUND[1]
