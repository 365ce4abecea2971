"""Well tap: the n-well to VPWR and the substrate to VGND."""

NAME = "bowl_tap_1"
KIND = "tap"
SITES = 1
POWER = ["VPWR", "VGND"]
