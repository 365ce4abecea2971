"""Pass-transistor mux with one n finger and two p fingers on each pass device, its order left open."""

NAME = "open_mux_two_p_fingers"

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
pass0n  nfet_01v8      m      S_N   A0      0.555  0.19  1
pass0p  pfet_01v8_hvt  m      S     A0      0.44   0.19  2
pass1n  nfet_01v8      m      S     A1      0.555  0.19  1
pass1p  pfet_01v8_hvt  m      S_N   A1      0.44   0.19  2
invn    nfet_01v8      Y      m     VGND    0.42   0.15  1
invp    pfet_01v8_hvt  Y      m     VPWR    0.63   0.15  1
"""

SITES = 10
