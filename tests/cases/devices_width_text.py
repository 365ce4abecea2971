"""Broken: the pull-down's width is not a number."""

NAME = "devices_width_text"

PORTS = """
A  input
Y  output
"""

FUNCTION = {"Y": "!A"}

DEVICES = """
pulldown  nfet_01v8      Y  A  VGND  0.36u  0.15  1
pullup    pfet_01v8_hvt  Y  A  VPWR  0.42   0.15  1
"""

ROWS = """
n: Y pulldown VGND
p: Y pullup   VPWR
"""
