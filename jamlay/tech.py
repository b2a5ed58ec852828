"""SG13G2 layers and the design rules that the generators draw to."""

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.label": (10, 25),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.label": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.label": (50, 25),
    "Via4": (66, 0),
    "EXTBlock": (111, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.label": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.label": (126, 25),
    "PolyRes": (128, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# Rules in um, under the kit's names in its layout rules document
RULES = {
    "Act.a": 0.15,    # Activ width
    "Act.b": 0.21,    # Activ space
    "Gat.a3": 0.45,   # thick-oxide NMOS gate length
    "Gat.a4": 0.40,   # thick-oxide PMOS gate length
    "Gat.b": 0.18,    # GatPoly space
    "Gat.c": 0.18,    # GatPoly extension over Activ
    "Gat.d": 0.07,    # GatPoly space to Activ
    "Cnt.a": 0.16,    # Cont size
    "Cnt.b": 0.18,    # Cont space
    "Cnt.c": 0.07,    # Activ enclosure of Cont
    "Cnt.d": 0.07,    # GatPoly enclosure of Cont
    "Cnt.f": 0.11,    # Cont on Activ space to GatPoly
    "Cnt.g": 0.09,    # Cont on GatPoly space to Activ
    "M1.a": 0.16,     # Metal1 width
    "M1.b": 0.18,     # Metal1 space
    "M1.c1": 0.05,    # Metal1 end enclosure of Cont
    "M1.d": 0.09,     # Metal1 area, um2
    "Mn.d": 0.144,    # Metal2 to Metal5 area, um2 (M2.d to M5.d)
    "M1.e": 0.22,     # Metal1 space beside a line wider than 0.3 um
    "Mn.a": 0.20,     # Metal2 to Metal5 width
    "Mn.b": 0.21,     # Metal2 to Metal5 space
    "Mn.e": 0.24,     # Metal2 to Metal5 space beside a line wider than 0.39 um
    "V1.a": 0.19,     # Via1 size
    "V1.b": 0.22,     # Via1 space
    "V1.c1": 0.05,    # Metal1 end enclosure of Via1
    "Vn.a": 0.19,     # Via2 to Via4 size
    "Vn.b": 0.22,     # Via2 to Via4 space
    "Vn.c1": 0.05,    # Metal end enclosure of Via2 to Via4
    "TV1.a": 0.42,    # TopVia1 size
    "TV1.b": 0.42,    # TopVia1 space
    "TV1.c": 0.10,    # Metal5 enclosure of TopVia1
    "TV1.d": 0.42,    # TopMetal1 enclosure of TopVia1
    "TM1.a": 1.64,    # TopMetal1 width
    "TM1.b": 1.64,    # TopMetal1 space
    "MIM.a": 1.14,    # MIM width
    "MIM.b": 0.60,    # MIM space
    "MIM.c": 0.60,    # Metal5 enclosure of MIM
    "MIM.d": 0.36,    # MIM enclosure of TopVia1
    "MIM.e": 0.60,    # TopMetal1 space to an unrelated MIM
    "MIM.f": 1.30,    # MIM area, um2
    "MIM.g": 5625.0,  # MIM area at most, um2
    "pSD.c1": 0.03,   # pSD enclosure of p+ tie Activ
    "pSD.d": 0.18,    # pSD space to n+ Activ
    "NW.c": 0.31,     # NWell enclosure of p+ Activ
    "NW.c1": 0.62,    # NWell enclosure of thick-oxide p+ Activ
    "NW.d1": 0.62,    # NWell space to thick-oxide n+ Activ
    "NW.e": 0.24,     # NWell enclosure of n+ tie Activ
    "TGO.a": 0.27,    # ThickGateOx enclosure of Activ
    "TGO.c": 0.34,    # ThickGateOx enclosure of GatPoly
    "TGO.b": 0.27,    # ThickGateOx space to thin Activ
    "LU.a": 20.0,     # P+ Activ in NWell to the nearest NWell tie
    "LU.b": 20.0,     # N+ Activ outside NWell to the nearest substrate tie
    "NBL.a": 1.0,     # ntap1 width for its nBuLay
    "Rppd.a": 0.50,   # rppd GatPoly width
    "Rppd.e": 0.50,   # rppd SalBlock length, so the shortest body
    "Sal.b": 0.42,    # SalBlock space
    "EXTB.c": 0.31,   # EXTBlock space to pSD
}

GRID = 0.005
TAP_MIN = 0.78  # ptap1 and ntap1 shortest side

# Device limits that the primitives check before drawing
DEVICES = {
    "sg13_hv_nmos": {"pcell": "nmosHV", "min_w": 0.30, "min_l": 0.45, "tap": "ptap1", "bulk": "vss"},
    "sg13_hv_pmos": {"pcell": "pmosHV", "min_w": 0.30, "min_l": 0.40, "tap": "ntap1", "bulk": "vdd"},
}
FINGER_GRID = 0.01


def on_grid(value, grid=GRID):
    return abs(value / grid - round(value / grid)) < 1e-6


def snap(value, grid=GRID):
    return round(value / grid) * grid


def via_pitch(name):
    size = RULES["V1.a"] if name != "TopVia1" else RULES["TV1.a"]
    space = RULES["V1.b"] if name != "TopVia1" else RULES["TV1.b"]
    return size, space
