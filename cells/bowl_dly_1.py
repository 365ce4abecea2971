"""Delay element: Y = !A through a transmission gate held on, to match one mux stage."""

NAME = "bowl_dly_1"

PORTS = """
A  input
Y  output
"""

FUNCTION = {"Y": "!A"}
KIT = "sky130_fd_sc_hd__inv_1"

SIZES = {
    "pass_wn": 0.36,
    "pass_wp": 0.42,
    "pass_l": 0.15,
    "inv_wn": 0.42,
    "inv_wp": 0.63,
    "inv_l": 0.15,
}

DEVICES = """
# name  kind           drain  gate  source  w          l         nf
passn   nfet_01v8      d      VPWR  A       {pass_wn}  {pass_l}  1
passp   pfet_01v8_hvt  d      VGND  A       {pass_wp}  {pass_l}  1
invn    nfet_01v8      Y      d     VGND    {inv_wn}   {inv_l}   1
invp    pfet_01v8_hvt  Y      d     VPWR    {inv_wp}   {inv_l}   1
"""

# The pass devices sit a column apart, so each gate reaches its rail without crossing the other
ROWS = """
n: A passn d .     . | Y invn VGND
p: . .     A passp d | Y invp VPWR
"""
