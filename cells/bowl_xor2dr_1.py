"""Dual-rail XOR/XNOR: two pass-transistor muxes on the select pair B, B_N, each closed by an inverter."""

NAME = "bowl_xor2dr_1"

PORTS = """
A    input
A_N  input
B    input
B_N  input
X    output
X_N  output
"""

FUNCTION = {"X": "A ^ B", "X_N": "!(A ^ B)"}
KIT = "sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xnor2_1"
LEGAL = "(A ^ A_N) & (B ^ B_N)"

SIZES = {
    "pass_wn": 0.48,
    "pass_wp": 0.48,
    "pass_l": 0.45,
    "inv_wn": 0.42,
    "inv_wp": 0.63,
    "inv_l": 0.15,
    "inv_p": "pfet_01v8_hvt",
}

# mx = B ? A : A_N drives X = A ^ B; my = B ? A_N : A drives X_N
DEVICES = """
# name  kind           drain  gate  source  w          l         nf
x1n     nfet_01v8      mx     B     A       {pass_wn}  {pass_l}  1
x1p     pfet_01v8_hvt  mx     B_N   A       {pass_wp}  {pass_l}  1
x0n     nfet_01v8      mx     B_N   A_N     {pass_wn}  {pass_l}  1
x0p     pfet_01v8_hvt  mx     B     A_N     {pass_wp}  {pass_l}  1
y1n     nfet_01v8      my     B     A_N     {pass_wn}  {pass_l}  1
y1p     pfet_01v8_hvt  my     B_N   A_N     {pass_wp}  {pass_l}  1
y0n     nfet_01v8      my     B_N   A       {pass_wn}  {pass_l}  1
y0p     pfet_01v8_hvt  my     B     A       {pass_wp}  {pass_l}  1
xinvn   nfet_01v8      X      mx    VGND    {inv_wn}   {inv_l}   1
xinvp   {inv_p}        X      mx    VPWR    {inv_wp}   {inv_l}   1
yinvn   nfet_01v8      X_N    my    VGND    {inv_wn}   {inv_l}   1
yinvp   {inv_p}        X_N    my    VPWR    {inv_wp}   {inv_l}   1
"""

# the device order is left to the generator
SITES = 14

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
BENCH = "fo4_xor"
