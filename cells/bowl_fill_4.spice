* bowl_fill_4: generated from cells/bowl_fill_4.py by bowl.schematic; do not edit
.subckt bowl_fill_4 VPWR VGND VPB VNB
.ends bowl_fill_4
