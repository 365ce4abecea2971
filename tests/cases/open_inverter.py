"""Inverter that leaves its one-column device order to the generator."""

NAME = "open_inverter"

PORTS = """
A  input
Y  output
"""

FUNCTION = {"Y": "!A"}

DEVICES = """
# name  kind           drain  gate  source  w     l     nf
invn    nfet_01v8      Y      A     VGND    0.42  0.15  1
invp    pfet_01v8_hvt  Y      A     VPWR    0.63  0.15  1
"""

SITES = 3
