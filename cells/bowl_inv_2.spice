* bowl_inv_2: generated from cells/bowl_inv_2.py by bowl.schematic; do not edit
.subckt bowl_inv_2 A Y VPWR VGND VPB VNB
Xinvn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
Xinvp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15 m=2
.ends bowl_inv_2
