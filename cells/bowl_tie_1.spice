* bowl_tie_1: generated from cells/bowl_tie_1.py by bowl.schematic; do not edit
.subckt bowl_tie_1 HI LO VPWR VGND VPB VNB
Xhip HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xlon LO HI VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends bowl_tie_1
