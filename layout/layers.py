# -----------------------------------------------------------------------------
# layout/layers.py   GDS layers of IHP SG13G2 that the drawn cells use
# -----------------------------------------------------------------------------
# One table for layout/draw_core.py, which draws on these layers, and
# layout/check_cuts.py, which judges the cuts drawn on them.

# ---- Drawing layers: (layer, datatype)
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "EmWind": (33, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

# ---- Pin text of each metal
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal5": (67, 25),
        "TopMetal1": (126, 25), "TopMetal2": (134, 25)}

# ---- Each via cut with the metals below and above it
CUTS = {
    "Via1": ("Metal1", "Metal2"),
    "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"),
    "Via4": ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}
