"""Inverter: Y = !A."""

NAME = "bowl_inv_1"

PORTS = """
A  input
Y  output
"""

FUNCTION = {"Y": "!A"}
KIT = "sky130_fd_sc_hd__inv_1"

SIZES = {
    "inv_wn": 0.42,
    "inv_wp": 0.78,
    "inv_l": 0.15,
    "inv_p": "pfet_01v8_hvt",
}

DEVICES = """
# name  kind     drain  gate  source  w         l        nf
invn    nfet_01v8  Y    A     VGND    {inv_wn}  {inv_l}  1
invp    {inv_p}    Y    A     VPWR    {inv_wp}  {inv_l}  1
"""

# the device order is left to the generator
SITES = 3
