"""Broken: DEVICES gives the pull-down two fingers, ROWS places one."""

NAME = "rows_finger_count"

PORTS = """
A  input
Y  output
"""

FUNCTION = {"Y": "!A"}

DEVICES = """
pulldown  nfet_01v8      Y  A  VGND  0.36  0.15  2
pullup    pfet_01v8_hvt  Y  A  VPWR  0.42  0.15  1
"""

ROWS = """
n: Y pulldown VGND
p: Y pullup   VPWR
"""
