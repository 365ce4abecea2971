* bowl_buf_1: generated from cells/bowl_buf_1.py by bowl.schematic; do not edit
.subckt bowl_buf_1 A X VPWR VGND VPB VNB
Xinn a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinp a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
Xinvn X a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvp X a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
.ends bowl_buf_1
