"""Pass-transistor mux with two n fingers and one p finger on each pass device, its order left open."""

NAME = "open_mux_two_n_fingers"

PORTS = """
A0   input
A1   input
S    input
S_N  input
Y    output
"""

FUNCTION = {"Y": "!(S ? A1 : A0)"}
LEGAL = "S ^ S_N"

DEVICES = """
# name  kind           drain  gate  source  w      l     nf
pass0n  nfet_01v8      m      S_N   A0      0.385  0.17  2
pass0p  pfet_01v8_hvt  m      S     A0      0.77   0.17  1
pass1n  nfet_01v8      m      S     A1      0.385  0.17  2
pass1p  pfet_01v8_hvt  m      S_N   A1      0.77   0.17  1
invn    nfet_01v8      Y      m     VGND    0.42   0.15  1
invp    pfet_01v8_hvt  Y      m     VPWR    0.63   0.15  1
"""

SITES = 12
