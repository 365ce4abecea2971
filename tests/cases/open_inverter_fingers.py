"""Inverter of two fingers that leaves its order to the generator."""

NAME = "open_inverter_fingers"

PORTS = """
A  input
Y  output
"""

FUNCTION = {"Y": "!A"}

DEVICES = """
# name  kind           drain  gate  source  w     l     nf
invn    nfet_01v8      Y      A     VGND    0.42  0.15  2
invp    pfet_01v8_hvt  Y      A     VPWR    0.78  0.15  2
"""

SITES = 4
