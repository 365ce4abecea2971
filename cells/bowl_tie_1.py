"""Tie cell: HI = 1 and LO = 0, each through a channel, so that no input pin lands on a rail."""

NAME = "bowl_tie_1"

PORTS = """
HI  output
LO  output
"""

FUNCTION = {"HI": "1", "LO": "0"}
KIT = "sky130_fd_sc_hd__conb_1"

SIZES = {
    "hi_wp": 0.42,
    "lo_wn": 0.36,
    "l": 0.15,
}

# Each device's gate is held by the other's output, so a powered cell settles with HI high and LO low
DEVICES = """
# name  kind           drain  gate  source  w        l    nf
hip     pfet_01v8_hvt  HI     LO    VPWR    {hi_wp}  {l}  1
lon     nfet_01v8      LO     HI    VGND    {lo_wn}  {l}  1
"""

# The two devices share neither a gate nor a diffusion, so each stands in a column of its own
ROWS = """
n: VGND lon LO  .   .
p: .    .   VPWR hip HI
"""
