# ---------------------------------------------------------------------------
# hand_ron.py : textbook Ron of the switch core's MN, by hand
# ---------------------------------------------------------------------------
# Fundamentals of Electronic Circuits, section 3.5, equation 3.5.1:
#   Ron = 1 / (kp * (W/L) * (Vgs - Vth))
# At vin = 0 V the source and bulk are both at 0 V, so there is no body effect,
# and the boosted gate gives Vgs = 1.2 V. MP sees Vsg = 0 there and is off.
#
# kp and Vth are the vth0 and u0 of the kit's model card for nfet_01v8_lvt in
# the bin that holds one 2 um finger at L = 0.15 um (continuous models, bin 32,
# tt), with the bin's length and width terms applied (binunit 2, lengths in m):
#   Leff = 0.15 um - 2 * lint (12.025 nm) = 0.12595 um
#   Weff = 2 um - 2 * wint (26 nm)        = 1.948 um
#   Vth  = vth0 + lvth0/Leff + wvth0/Weff + pvth0/(Leff*Weff)
#        = 0.47843 - 0.25801 - 0.18077 + 0.20482 = 0.2445 V
#   u0   = 0.039556 - 0.027583 - 0.017793 + 0.020267 = 0.014448 m2/Vs
#   Cox  = 3.9 * 8.854e-12 / 4.148e-9 = 8.325e-3 F/m2
#   kp   = u0 * Cox = 1.2027e-4 A/V2
# This is a long-channel reading of the card. The device's constant-current
# threshold in the lookup tables is higher (about 0.6 V at tt), and mobility
# degradation, velocity saturation and short-channel terms are left out, so
# the figure is a check against a factor of two, not a prediction.
KP = 1.2027e-4
VTH = 0.2445
W, L = 6.0, 0.15
VGS = 1.2
RON_CHANNEL = 1 / (KP * W / L * (VGS - VTH))            # 217.5 ohm

# Contacts in series: each 2 um finger strip holds 6 licons (0.17 um cuts at
# 0.34 um pitch, 0.06 um from the ends). The kit's Magic extraction rules give
# an n-diffusion contact 185 ohm. MN's 3 fingers have 2 source and 2 drain
# strips: 185 / 12 on each side.
R_CONTACT = 2 * 185 / 12                                 # 30.8 ohm
RON_HAND = RON_CHANNEL + R_CONTACT                       # 248.4 ohm

# a factor of two either way, or a swapped sense, falls outside
BOUND = (0.7, 1.4)


def within_bound(measured, hand):
    return BOUND[0] <= measured / hand <= BOUND[1]
