* bowl_xor2dr_1: generated from cells/bowl_xor2dr_1.py by bowl.schematic; do not edit
.subckt bowl_xor2dr_1 A A_N B B_N X X_N VPWR VGND VPB VNB
Xx1n mx B A VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.45
Xx1p mx B_N A VPB sky130_fd_pr__pfet_01v8_hvt w=0.48 l=0.45
Xx0n mx B_N A_N VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.45
Xx0p mx B A_N VPB sky130_fd_pr__pfet_01v8_hvt w=0.48 l=0.45
Xy1n my B A_N VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.45
Xy1p my B_N A_N VPB sky130_fd_pr__pfet_01v8_hvt w=0.48 l=0.45
Xy0n my B_N A VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.45
Xy0p my B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.48 l=0.45
Xxinvn X mx VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxinvp X mx VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
Xyinvn X_N my VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xyinvp X_N my VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ends bowl_xor2dr_1
