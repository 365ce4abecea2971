"""Broken: ROWS puts the pull-down between Y and VPWR."""

NAME = "rows_wrong_nets"

PORTS = """
A  input
Y  output
"""

FUNCTION = {"Y": "!A"}

DEVICES = """
pulldown  nfet_01v8      Y  A  VGND  0.36  0.15  1
pullup    pfet_01v8_hvt  Y  A  VPWR  0.42  0.15  1
"""

ROWS = """
n: Y pulldown VPWR
p: Y pullup   VPWR
"""
