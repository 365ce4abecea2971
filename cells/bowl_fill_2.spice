* bowl_fill_2: generated from cells/bowl_fill_2.py by bowl.schematic; do not edit
.subckt bowl_fill_2 VPWR VGND VPB VNB
.ends bowl_fill_2
