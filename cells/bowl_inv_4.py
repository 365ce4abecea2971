"""Inverter of 4 times the drive: Y = !A, in 4 fingers that share diffusion."""

NAME = "bowl_inv_4"

PORTS = """
A  input
Y  output
"""

FUNCTION = {"Y": "!A"}
KIT = "sky130_fd_sc_hd__inv_4"

SIZES = {
    "inv_wn": 0.42,
    "inv_wp": 0.78,
    "inv_l": 0.15,
    "inv_p": "pfet_01v8_hvt",
    "inv_fingers": 4,
}

DEVICES = """
# name  kind       drain  gate  source  w         l        nf
invn    nfet_01v8  Y      A     VGND    {inv_wn}  {inv_l}  {inv_fingers}
invp    {inv_p}    Y      A     VPWR    {inv_wp}  {inv_l}  {inv_fingers}
"""

# The search ranks the order with Y at both ends first, because its worst place leaves one met1 track more.
# This one shares Y between pairs of fingers, so Y carries less drain capacitance.
ROWS = """
n: VGND invn Y invn VGND invn Y invn VGND
p: VPWR invp Y invp VPWR invp Y invp VPWR
"""

SITES = 6
