* bowl_dly_1: generated from cells/bowl_dly_1.py by bowl.schematic; do not edit
.subckt bowl_dly_1 A Y VPWR VGND VPB VNB
Xpassn d VPWR A VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xpassp d VGND A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xinvn Y d VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvp Y d VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ends bowl_dly_1
