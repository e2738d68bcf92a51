# SG13G2 layers and rules

DBU = 0.001
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Substrate": (40, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "prBoundary": (189, 4),
}

# minimum rules, by the kit's rule names
RULES = {
    "Act.b": 0.21,      # Activ space
    "Gat.a": 0.13,      # GatPoly width
    "Gat.b": 0.18,      # GatPoly space
    "Gat.d": 0.07,      # GatPoly space to Activ
    "Cnt.a": 0.16,      # Cont size
    "Cnt.b": 0.18,      # Cont space
    "Cnt.c": 0.07,      # Activ enclosure of Cont
    "Cnt.d": 0.07,      # GatPoly enclosure of Cont
    "Cnt.f": 0.11,      # Cont on Activ space to GatPoly
    "pSD.b": 0.31,      # pSD space
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,      # Metal1 endcap over Cont
    "M1.d": 0.09,       # Metal1 area
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.c": 0.005,
    "Mn.c1": 0.05,
    "Mn.d": 0.144,      # Metal2 to Metal5 area
    "Vn.a": 0.19,
    "Vn.b": 0.22,
}


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)
