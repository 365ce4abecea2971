* bowl_and2dr_1: generated from cells/bowl_and2dr_1.py by bowl.schematic; do not edit
.subckt bowl_and2dr_1 A A_N B B_N X X_N VPWR VGND VPB VNB
Xx1n mx B A_N VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.45
Xx1p mx B_N A_N VPB sky130_fd_pr__pfet_01v8_hvt w=0.48 l=0.45
Xx0n mx B_N B_N VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.45
Xx0p mx B B_N VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.45
Xy1n my B A VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.45
Xy1p my B_N A VPB sky130_fd_pr__pfet_01v8_hvt w=0.48 l=0.45
Xy0n my B_N B VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.45
Xy0p my B B VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.45
Xxinvn X mx VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xxinvp X mx VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
Xyinvn X_N my VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xyinvp X_N my VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ends bowl_and2dr_1
