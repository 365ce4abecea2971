"""Pass-transistor mux with an inverting output: Y = !(S ? A1 : A0)."""

NAME = "bowl_ptm_1"

PORTS = """
A0   input
A1   input
S    input
S_N  input
Y    output
"""

FUNCTION = {"Y": "!(S ? A1 : A0)"}
KIT = "sky130_fd_sc_hd__mux2i_1"
LEGAL = "S ^ S_N"

SIZES = {
    "pass_wn": 0.48,
    "pass_wp": 0.48,
    "pass_l": 0.45,
    "pass_fingers_n": 1,
    "pass_fingers_p": 1,
    "inv_wn": 0.42,
    "inv_wp": 0.78,
    "inv_l": 0.15,
    "inv_p": "pfet_01v8_hvt",
    "inv_fingers": 1,
}

DEVICES = """
# name  kind           drain  gate  source  w          l         nf
pass0n  nfet_01v8      m      S_N   A0      {pass_wn}  {pass_l}  {pass_fingers_n}
pass0p  pfet_01v8_hvt  m      S     A0      {pass_wp}  {pass_l}  {pass_fingers_p}
pass1n  nfet_01v8      m      S     A1      {pass_wn}  {pass_l}  {pass_fingers_n}
pass1p  pfet_01v8_hvt  m      S_N   A1      {pass_wp}  {pass_l}  {pass_fingers_p}
invn    nfet_01v8      Y      m     VGND    {inv_wn}   {inv_l}   {inv_fingers}
invp    {inv_p}        Y      m     VPWR    {inv_wp}   {inv_l}   {inv_fingers}
"""

# the device order is left to the generator
SITES = 8

# The tuning loop walks this grid in order, the last size fastest, and stops after CANDIDATES points. The pass
# devices are 0.48 um wide so that every pass L of the grid lies inside the hvt pfet's models at ss.
GRID = {
    "inv_p": ["pfet_01v8_hvt", "pfet_01v8"],
    "pass_l": [0.15, 0.25, 0.35, 0.45],
    "inv_wn": [0.36, 0.42],
    "inv_wp": [0.55, 0.63, 0.78],
    "pass_wn": [0.48],
    "pass_wp": [0.48],
}
CANDIDATES = 48
BENCH = "fo4_ptm"
