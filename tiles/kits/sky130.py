# Rule names as the Magic deck (sky130A.tech) and the KLayout deck (sky130A_mr.drc) give them

NAME = "sky130"
PDK = "sky130A"
GRID = 0.005

# GDS LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "cont": (66, 44),     # licon
    "npc": (95, 20),
    "nimplant": (93, 44),   # nsdm
    "pimplant": (94, 20),   # psdm
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "resistor_body": (66, 13),  # poly.res, the body between the heads
    "resistor_marker": (86, 20),  # rpm
    "boundary": (235, 4),   # prBoundary
}

# MODELS
MODELS = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
}
SIZE_UNIT = ""                   # the models take sizes in um
DEVICE_LETTER = "m"              # the BSIM4 device inside each model's subcircuit, @m.x1.msky130_fd_pr__nfet_01v8
SATURATION_VOLTAGE = "vdsat"     # its operating-point name for V_DS,sat
DRAIN_CURRENT = "id"             # and for its drain current
# The models divide a device's mismatch draw by sqrt(l*w*mult), and m leaves mult at 1, so a
# netlist that sets m=N must set mult=N too, or N fingers scatter as one.
MISMATCH_MULT = True

# CONSTRUCTION
# Contacts (licon) land on local interconnect (li), which meets met1 through mcon.
CONTACT_STACK = ("cont", "li", "mcon", "met1")   # licon, li, mcon, met1
TAP_RING_WIDTH = 0.41            # licon 0.17 plus licon.7 0.12 on both sides

# DEVICE LIMITS
MOS_WIDTH_MIN = 0.42             # difftap.2, smallest width binned in the models
MOS_LENGTH_MIN = 0.15            # poly.1a

# DIFFUSION AND TAP
DIFF_SPACE = 0.27                # difftap.3
TAP_DIFF_SPACE = 0.27            # difftap.3
NWELL_ENCLOSE_PDIFF = 0.18       # difftap.8
NWELL_ENCLOSE_NTAP = 0.18        # difftap.10
NWELL_WIDTH = 0.84               # nwell.1
IMPLANT_ENCLOSE_DIFF = 0.125     # nsd.5a, psd.5a
IMPLANT_ENCLOSE_GATE = 0.125     # no rule of its own; nsd.5a, psd.5a hold at the gate's ends
IMPLANT_WIDTH = 0.38             # nsdm.2, psdm.2
IMPLANT_SPACE = 0.38             # nsdm.1, psdm.1
IMPLANT_HOLE_AREA = 0.0          # no such rule in the decks
IMPLANT_GATE_SPACE = 0.0         # no such rule; the implant keeps IMPLANT_ENCLOSE_DIFF to the diffusion
RING_HOLE_AREA = 0.14            # m1.7, the smallest hole in met1
LATCHUP_TAP_DISTANCE = 15.0      # LU.2, LU.3

# POLY
POLY_WIDTH = 0.15                # poly.1a
POLY_SPACE = 0.21                # poly.2
POLY_DIFF_SPACE = 0.075          # poly.4
POLY_TAP_SPACE = 0.055           # poly.5
DIFF_EXTEND_POLY = 0.25          # poly.7
POLY_EXTEND_DIFF = 0.13          # poly.8

# CONT (LICON)
CONT_SIZE = 0.17                # licon.1
CONT_SPACE = 0.17               # licon.2
DIFF_ENCLOSE_CONT = 0.04        # licon.5a
DIFF_ENCLOSE_CONT_END = 0.06    # licon.5c
TAP_ENCLOSE_CONT_END = 0.12     # licon.7
POLY_ENCLOSE_CONT = 0.05        # licon.8
POLY_ENCLOSE_CONT_END = 0.08    # licon.8a
POLY_CONT_PIMPLANT_SPACE = 0.11 # licon.9
CONT_GATE_SPACE = 0.055         # licon.11
POLY_CONT_DIFF_SPACE = 0.19     # licon.14
NPC_ENCLOSE_POLY_CONT = 0.1     # licon.15
NPC_WIDTH = 0.27                 # npc.1
NPC_SPACE = 0.27                 # npc.2
NPC_DIFF_CONT_SPACE = 0.09      # licon.4

# LOCAL INTERCONNECT
LI_WIDTH = 0.17                  # li.1
LI_SPACE = 0.17                  # li.3
LI_ENCLOSE_CONT_END = 0.08      # li.5
LI_AREA = 0.0561                 # li.6

# MCON AND MET1
MCON_SIZE = 0.17                 # ct.1
MCON_SPACE = 0.19                # ct.2
LI_ENCLOSE_MCON = 0.0            # ct.4
MET1_ENCLOSE_MCON = 0.03         # m1.4
MET1_ENCLOSE_MCON_END = 0.06     # m1.5
MET1_WIDTH = 0.14                # m1.1
MET1_SPACE = 0.14                # m1.2
MET1_AREA = 0.083                # m1.6
MET1_WIDE_WIDTH = 3.0            # m1.3ab, wider met1 keeps the wide spacing
MET1_WIDE_SPACE = 0.28           # m1.3ab

# VIA1 AND MET2
VIA1_SIZE = 0.15                 # via.1a
VIA1_SPACE = 0.17                # via.2
MET1_ENCLOSE_VIA1 = 0.055        # via.4a
MET1_ENCLOSE_VIA1_END = 0.085    # via.5a
MET2_ENCLOSE_VIA1 = 0.055        # m2.4
MET2_ENCLOSE_VIA1_END = 0.085    # m2.5
MET2_WIDTH = 0.14                # m2.1
MET2_SPACE = 0.14                # m2.2
MET2_AREA = 0.0676               # m2.6
MET2_WIDE_WIDTH = 3.0            # m2.3ab, wider met2 keeps the wide spacing
MET2_WIDE_SPACE = 0.28           # m2.3ab
VIA1_ROWS_MAX = None             # no rule for via arrays

# POLY RESISTOR (res_high_po, xhrpoly)
# Values without a rule of their own are what the kit's generator draws.
RESISTOR_MODEL = "sky130_fd_pr__res_high_po_{width}"
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)   # the widths that have models
RESISTOR_WIDTH_MIN = 0.35
RESISTOR_LENGTH_MIN = 0.51       # P+ poly.1a 0.35 left between the li that reaches 0.08 into the body at each end
RESISTOR_SIZES = ("l",)          # the model's name carries the width
RESISTOR_BODY_LAYERS = ("poly", "resistor_body")
RESISTOR_CUT_WIDTH = 0.19        # licon.1b, a slot
RESISTOR_CUT_LENGTH = 2.0        # licon.1c
RESISTOR_CUT_SPACE = 0.52        # the generator's slot pitch of 0.71
RESISTOR_CUT_GAP = 0.0           # slots start at the body's end
POLY_ENCLOSE_RESISTOR_CUT = 0.08 # licon.8a
LANDING_OVER_RESISTOR_BODY = 0.08  # li.5, li past the slots' inner end
MET1_ENCLOSE_RESISTOR_CUT = 0.0  # met1 lands on mcon, never on the slots
RESISTOR_SPACE = 0.21            # poly.2, between precision resistors
RESISTOR_IMPLANT_ENCLOSE = 0.11  # psdm past the poly, as the generator draws it
RESISTOR_NPC_ENCLOSE = 0.095     # npc past the poly, as the generator draws it
RESISTOR_MARKER_ENCLOSE = 0.20   # rpm.3
RESISTOR_MARKER_WIDTH = 1.27     # rpm.1a
RESISTOR_TAP_SPACE = 0.48        # poly.9, resistor to diffusion or tap
RESISTOR_IMPLANT_SPACE = 0.38    # psdm.1, to the ring's psdm

# RESISTANCES
# Each res_high_po width has a model card of its own (libs.ref/sky130_fd_pr/spice/
# sky130_fd_pr__res_high_po_<width>.model.spice), which gives the body in ohms per um of length
# (rsheet) and both heads together in ohms (rcon). The table holds a square of body, rsheet
# times the width, and both heads times the width, as a kit that takes any width gives them.
RESISTOR_SHEET = {               # ohms a square of body
    0.35: 389.34,                # rsheet 1112.41 x 0.35, sky130_fd_pr__res_high_po_0p35.model.spice
    0.69: 339.04,                # rsheet 491.36 x 0.69, sky130_fd_pr__res_high_po_0p69.model.spice
    1.41: 324.37,                # rsheet 230.05 x 1.41, sky130_fd_pr__res_high_po_1p41.model.spice
    2.85: 323.65,                # rsheet 113.56 x 2.85, sky130_fd_pr__res_high_po_2p85.model.spice
    5.73: 323.52,                # rsheet 56.46 x 5.73, sky130_fd_pr__res_high_po_5p73.model.spice
}
RESISTOR_HEADS = {               # ohm um, both heads
    0.35: 206.50,                # rcon 589.99 x 0.35, sky130_fd_pr__res_high_po_0p35.model.spice
    0.69: 269.03,                # rcon 389.90 x 0.69, sky130_fd_pr__res_high_po_0p69.model.spice
    1.41: 359.23,                # rcon 254.77 x 1.41, sky130_fd_pr__res_high_po_1p41.model.spice
    2.85: 371.53,                # rcon 130.36 x 2.85, sky130_fd_pr__res_high_po_2p85.model.spice
    5.73: 389.93,                # rcon 68.05 x 5.73, sky130_fd_pr__res_high_po_5p73.model.spice
}
MET1_SHEET = 0.125               # ohms a square, resist (allm1)/metal1 125 mohm in libs.tech/magic/sky130A.tech (extract style ngspice)
MET2_SHEET = 0.125               # ohms a square, resist (allm2)/metal2 125 mohm in libs.tech/magic/sky130A.tech (extract style ngspice)
