"""Inverter with a standard-threshold pull-up, for the pfet_01v8 range tests."""

NAME = "range_inverter_svt"

PORTS = """
A  input
Y  output
"""

FUNCTION = {"Y": "!A"}

SIZES = {
    "wn": 0.36,
    "wp": 0.42,
    "l": 0.15,
}

DEVICES = """
# name    kind           drain  gate  source  w     l    nf
pulldown  nfet_01v8      Y      A     VGND    {wn}  {l}  1
pullup    pfet_01v8      Y      A     VPWR    {wp}  {l}  1
"""

ROWS = """
n: Y pulldown VGND
p: Y pullup   VPWR
"""

# At the least gate pitch the router leaves A and Y overlapping, so the strip takes the mux's pitch
PITCH = {1: 0.46}
