* bowl_fill_1: generated from cells/bowl_fill_1.py by bowl.schematic; do not edit
.subckt bowl_fill_1 VPWR VGND VPB VNB
.ends bowl_fill_1
