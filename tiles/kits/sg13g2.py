# Rule names as the kit's KLayout deck (sg13g2_tech_default.json beside sg13g2_maximal.drc) and Magic's
# DRC rules (ihp-sg13g2-drc.tech) give them; the values are the deck's.

NAME = "sg13g2"
PDK = "ihp-sg13g2"
GRID = 0.005

# GDS LAYERS
# N+ is Activ without pSD, so the kit has no n implant to draw; tap and diffusion are both Activ.
LAYERS = {
    "nwell": (31, 0),
    "diff": (1, 0),        # Activ
    "tap": (1, 0),         # Activ
    "poly": (5, 0),        # GatPoly
    "cont": (6, 0),
    "pimplant": (14, 0),   # pSD
    "met1": (8, 0),
    "met1_label": (8, 25),
    "met1_pin": (8, 2),
    "via1": (19, 0),
    "met2": (10, 0),
    "met2_label": (10, 25),
    "met2_pin": (10, 2),
    "resistor_body": (128, 0),     # PolyRes
    "heat": (52, 0),               # HeatRes, over the body as the kit's cells draw it
    "salicide_block": (28, 0),     # SalBlock
    "extension_block": (111, 0),   # EXTBlock
    "boundary": (189, 4),  # prBoundary
}

# MODELS
# The models take w and l in metres, so sizes in um carry the suffix u.
MODELS = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
}
SIZE_UNIT = "u"
DEVICE_LETTER = "n"              # the PSP device (OSDI) inside each model's subcircuit, @n.x1.nsg13_lv_nmos
SATURATION_VOLTAGE = "vdss"      # its operating-point name for V_DS,sat
DRAIN_CURRENT = "ids"            # and for its drain current
MISMATCH_MULT = False            # the models divide the mismatch draw by sqrt(m*l*w)

# CONSTRUCTION
# Cont lands on Metal1: there is no local interconnect, so a dummy gate's tie to its
# diffusion takes a contact level of its own under the gate rails.
CONTACT_STACK = ("cont", "met1")
TAP_RING_WIDTH = 0.30            # Cnt.a 0.16 plus Cnt.c 0.07 on both sides

# DEVICE LIMITS
MOS_WIDTH_MIN = 0.30             # Act.a allows 0.15; a finger must hold a Cont, Cnt.a plus Cnt.c on both sides
MOS_LENGTH_MIN = 0.13            # Gat.a1, Gat.a2

# DIFFUSION AND TAP
DIFF_SPACE = 0.21                # Act.b
TAP_DIFF_SPACE = 0.21            # Act.b, tap and diffusion are both Activ
NWELL_ENCLOSE_PDIFF = 0.31       # NW.c
NWELL_ENCLOSE_NTAP = 0.24        # NW.e
NWELL_WIDTH = 0.62               # NW.a
IMPLANT_ENCLOSE_DIFF = 0.18      # pSD.c (P+Activ in NWell; pSD.c1 asks 0.03 in PWell)
IMPLANT_ENCLOSE_GATE = 0.30      # pSD.i, pSD past a PFET gate's ends
IMPLANT_WIDTH = 0.31             # pSD.a
IMPLANT_SPACE = 0.31             # pSD.b
IMPLANT_HOLE_AREA = 0.25         # pSD.l
IMPLANT_GATE_SPACE = 0.30        # pSD.j, pSD away from an nFET
RING_HOLE_AREA = 0.15            # Act.e, the smallest hole in Activ; Metal1 has no hole rule
LATCHUP_TAP_DISTANCE = 20.0      # LU.a, LU.b

# POLY
POLY_WIDTH = 0.13                # Gat.a
POLY_SPACE = 0.18                # Gat.b
POLY_DIFF_SPACE = 0.07           # Gat.d
POLY_TAP_SPACE = 0.07            # Gat.d
DIFF_EXTEND_POLY = 0.23          # Act.c
POLY_EXTEND_DIFF = 0.18          # Gat.c
POLY_AREA = 0.09                 # Gat.e

# CONT
CONT_SIZE = 0.16                 # Cnt.a
CONT_SPACE = 0.18                # Cnt.b
DIFF_ENCLOSE_CONT = 0.07         # Cnt.c
DIFF_ENCLOSE_CONT_END = 0.07     # Cnt.c
TAP_ENCLOSE_CONT_END = 0.07      # Cnt.c
POLY_ENCLOSE_CONT = 0.07         # Cnt.d
POLY_ENCLOSE_CONT_END = 0.07     # Cnt.d
POLY_CONT_PIMPLANT_SPACE = 0.0   # no such rule: pSD may cover a poly contact (Cnt.g1, Cnt.g2 are for Cont on Activ)
CONT_GATE_SPACE = 0.11           # Cnt.f
POLY_CONT_DIFF_SPACE = 0.14      # Cnt.e

# METAL1
MET1_WIDTH = 0.16                # M1.a
MET1_SPACE = 0.18                # M1.b
MET1_ENCLOSE_CONT = 0.0          # M1.c
MET1_ENCLOSE_CONT_END = 0.05     # M1.c1, in one direction
MET1_AREA = 0.09                 # M1.d
MET1_WIDE_WIDTH = 0.3            # M1.e, wider Metal1 keeps the wide spacing over a 1 um run
MET1_WIDE_SPACE = 0.22           # M1.e

# VIA1 AND METAL2
VIA1_SIZE = 0.19                 # V1.a
VIA1_SPACE = 0.22                # V1.b
MET1_ENCLOSE_VIA1 = 0.01         # V1.c
MET1_ENCLOSE_VIA1_END = 0.05     # V1.c1, in one direction
MET2_ENCLOSE_VIA1 = 0.005        # M2.c (Mn.c)
MET2_ENCLOSE_VIA1_END = 0.05     # M2.c1 (Vn.c1)
MET2_WIDTH = 0.20                # M2.a (Mn.a)
MET2_SPACE = 0.21                # M2.b (Mn.b)
MET2_AREA = 0.144                # M2.d (Mn.d)
MET2_WIDE_WIDTH = 0.39           # M2.e (Mn.e), wider Metal2 keeps the wide spacing over a 1 um run
MET2_WIDE_SPACE = 0.24           # M2.e (Mn.e)
VIA1_ROWS_MAX = 3                # V1.b1 asks 0.29 um in an array of more than 3 x 3

# POLY RESISTOR (rppd)
# The body is PolyRes alone, GatPoly only the heads, as in the kit's own cell. Magic writes
# rppd without EXTBlock, so the drawing carries it.
RESISTOR_MODEL = "rppd"
RESISTOR_WIDTHS = ()             # any width on the grid
RESISTOR_WIDTH_MIN = 0.5         # Rppd.a
RESISTOR_LENGTH_MIN = 0.5        # Rppd.e
RESISTOR_SIZES = ("w", "l")
RESISTOR_BODY_LAYERS = ("resistor_body", "heat")
RESISTOR_CUT_WIDTH = None        # one contact bar across the head
RESISTOR_CUT_LENGTH = 0.16       # CntB.a
RESISTOR_CUT_SPACE = None
RESISTOR_CUT_GAP = 0.20          # Rppd.c, exactly this far from SalBlock
POLY_ENCLOSE_RESISTOR_CUT = 0.07 # CntB.d
LANDING_OVER_RESISTOR_BODY = 0.0
MET1_ENCLOSE_RESISTOR_CUT = 0.05 # CntB.h1, Metal1 round a contact bar
RESISTOR_SPACE = 0.18            # Gat.b, between the heads
RESISTOR_IMPLANT_ENCLOSE = 0.20  # Rppd.b and Rppd.d ask 0.18, Sal.c 0.20; one outline serves all three
RESISTOR_SALICIDE_BLOCK_ENCLOSE = 0.20  # Sal.c
RESISTOR_TAP_SPACE = 0.40        # Sal.c plus Sal.d, SalBlock to Activ
RESISTOR_IMPLANT_SPACE = 0.31    # EXTB.c and pSD.b, to the ring's pSD

# RESISTANCES
RESISTOR_SHEET = 260.0           # ohms a square of body, rsh_rppd of res_typ in libs.tech/ngspice/models/cornerRES.lib
RESISTOR_HEADS = 70.0            # ohm um, both heads: rzspec 35e-6 ohm m a head in subckt rppd, libs.tech/ngspice/models/resistors_mod.lib
MET1_SHEET = 0.110               # ohms a square, resist (allm1)/metal1 110 mohm in libs.tech/magic/ihp-sg13g2-extract.tech
MET2_SHEET = 0.088               # ohms a square, resist (allm2)/metal2 88 mohm in libs.tech/magic/ihp-sg13g2-extract.tech
