* bowl_tap_1: generated from cells/bowl_tap_1.py by bowl.schematic; do not edit
.subckt bowl_tap_1 VPWR VGND
.ends bowl_tap_1
