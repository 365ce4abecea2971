"""Broken: the pull-down is a kit device that Bowl does not draw."""

NAME = "devices_unknown_kind"

PORTS = """
A  input
Y  output
"""

FUNCTION = {"Y": "!A"}

DEVICES = """
pulldown  nfet_01v8_lvt  Y  A  VGND  0.36  0.15  1
pullup    pfet_01v8_hvt  Y  A  VPWR  0.42  0.15  1
"""

ROWS = """
n: Y pulldown VGND
p: Y pullup   VPWR
"""
