# ---------------------------------------------------------------------------
# tech.py : SKY130 layers and drawing rules in nm
# ---------------------------------------------------------------------------

import klayout.db as db

# GDS layer and datatype
LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
    "lvtn":     (125, 44),
    "li.label":   (67, 5),
    "met1.label": (68, 5),
    "met2.label": (69, 5),
    "met1.pin":   (68, 16),
    "met2.pin":   (69, 16),
}

GRID = 5

# periphery rules
DIFF_SPACE       = 270
POLY_SPACE       = 210
POLY_ENDCAP      = 130
LICON            = 170
LICON_SPACE      = 170
LICON_DIFF_ENC   = 60
LICON_GATE_SPACE = 55
LICON_POLY_ENC   = 80
POLY_LICON_DIFF  = 190
LICON_TAP_ENC    = 120
NPC_LICON_ENC    = 100
LI_WIDTH         = 170
LI_SPACE         = 170
LI_LICON_ENC     = 80
MCON             = 170
MCON_SPACE       = 190
MET1_WIDTH       = 140
MET1_SPACE       = 140
MET1_MCON_ENC    = 30
MET1_MCON_END    = 60
MET1_AREA        = 83000      # nm2 / 1000
VIA              = 150
VIA_SPACE        = 170
MET_VIA_ENC      = 55
MET_VIA_END      = 85
MET2_WIDTH       = 140
MET2_SPACE       = 140
NWELL_WIDTH      = 840
NWELL_SPACE      = 1270
NWELL_PDIFF_ENC  = 180
NWELL_NTAP_ENC   = 180
NDIFF_NWELL      = 340
PTAP_NWELL       = 130
IMPLANT_ENC      = 125
IMPLANT_WIDTH    = 380
IMPLANT_SPACE    = 380
LVTN_GATE_ENC    = 180
TAP_WIDTH        = 410


def snap(value_nm):
    return int(round(value_nm / GRID)) * GRID


def nm(value_um):
    """um to nm on the 5 nm grid."""
    return snap(value_um * 1000)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    for name, (layer, datatype) in LAYERS.items():
        layout.layer(layer, datatype)
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x0, y0, x1, y1):
    """Draws a rectangle on a named layer and returns it."""
    rect = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer(cell.layout(), name)).insert(rect)
    return rect


def label(cell, metal, text, x, y):
    """Port label on the metal's text layer, at a point on that metal."""
    cell.shapes(layer(cell.layout(), f"{metal}.label")).insert(db.Text(text, db.Trans(x, y)))


def cut_array(x0, x1, size, space, margin):
    """Centred positions of as many cuts as fit in [x0 + margin, x1 - margin]."""
    room = x1 - x0 - 2 * margin
    count = max(1, (room + space) // (size + space))
    span = count * size + (count - 1) * space
    start = snap(x0 + (x1 - x0 - span) / 2)
    return [start + i * (size + space) for i in range(count)]
