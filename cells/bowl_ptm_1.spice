* bowl_ptm_1: generated from cells/bowl_ptm_1.py by bowl.schematic; do not edit
.subckt bowl_ptm_1 A0 A1 S S_N Y VPWR VGND VPB VNB
Xpass0n m S_N A0 VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.45
Xpass0p m S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.48 l=0.45
Xpass1n m S A1 VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.45
Xpass1p m S_N A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.48 l=0.45
Xinvn Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvp Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
.ends bowl_ptm_1
