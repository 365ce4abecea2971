"""Broken: the second inverter's gates are on m2, which no drain or source drives."""

NAME = "net_gates_only"

PORTS = """
A  input
Y  output
"""

FUNCTION = {"Y": "A"}

DEVICES = """
# name  kind           drain  gate  source  w     l     nf
firstn  nfet_01v8      m1     A     VGND    0.36  0.15  1
firstp  pfet_01v8_hvt  m1     A     VPWR    0.42  0.15  1
lastn   nfet_01v8      Y      m2    VGND    0.36  0.15  1
lastp   pfet_01v8_hvt  Y      m2    VPWR    0.42  0.15  1
"""

SITES = 6
