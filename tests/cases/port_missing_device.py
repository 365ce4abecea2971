"""Broken: the pull-down's gate is on B, which PORTS lacks."""

NAME = "port_missing_device"

PORTS = """
A  input
Y  output
"""

FUNCTION = {"Y": "!A"}

DEVICES = """
pulldown  nfet_01v8      Y  B  VGND  0.36  0.15  1
pullup    pfet_01v8_hvt  Y  A  VPWR  0.42  0.15  1
"""

ROWS = """
n: Y pulldown VGND
p: Y pullup   VPWR
"""
