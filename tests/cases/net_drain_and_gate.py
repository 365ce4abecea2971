"""Inverter whose pull-down gate is fed through a pass device, so m joins exactly one drain and one gate."""

NAME = "net_drain_and_gate"

PORTS = """
A  input
Y  output
"""

FUNCTION = {"Y": "!A"}

DEVICES = """
# name    kind           drain  gate  source  w     l     nf
passn     nfet_01v8      m      VPWR  A       0.36  0.15  1
pulldown  nfet_01v8      Y      m     VGND    0.36  0.15  1
pullup    pfet_01v8_hvt  Y      A     VPWR    0.42  0.15  1
"""

SITES = 6
