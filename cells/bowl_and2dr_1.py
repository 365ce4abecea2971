"""Dual-rail AND/NAND: two pass-transistor muxes on the select pair B, B_N, each closed by an inverter."""

NAME = "bowl_and2dr_1"

PORTS = """
A    input
A_N  input
B    input
B_N  input
X    output
X_N  output
"""

FUNCTION = {"X": "A & B", "X_N": "!(A & B)"}
KIT = "sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__nand2_1"
LEGAL = "(A ^ A_N) & (B ^ B_N)"

SIZES = {
    "pass_wn": 0.48,
    "pass_wp": 0.48,
    "pass_l": 0.45,
    "const_wn": 0.55,
    "const_wp": 0.78,
    "inv_wn": 0.36,
    "inv_wp": 0.63,
    "inv_l": 0.15,
    "inv_p": "pfet_01v8_hvt",
}

# mx = B ? A_N : B_N drives X = A & B; my = B ? A : B drives X_N
DEVICES = """
# name  kind           drain  gate  source  w          l         nf
x1n     nfet_01v8      mx     B     A_N     {pass_wn}  {pass_l}  1
x1p     pfet_01v8_hvt  mx     B_N   A_N     {pass_wp}  {pass_l}  1
x0n     nfet_01v8      mx     B_N   B_N     {const_wn} {pass_l}  1
x0p     pfet_01v8_hvt  mx     B     B_N     {const_wp} {pass_l}  1
y1n     nfet_01v8      my     B     A       {pass_wn}  {pass_l}  1
y1p     pfet_01v8_hvt  my     B_N   A       {pass_wp}  {pass_l}  1
y0n     nfet_01v8      my     B_N   B       {const_wn} {pass_l}  1
y0p     pfet_01v8_hvt  my     B     B       {const_wp} {pass_l}  1
xinvn   nfet_01v8      X      mx    VGND    {inv_wn}   {inv_l}   1
xinvp   {inv_p}        X      mx    VPWR    {inv_wp}   {inv_l}   1
yinvn   nfet_01v8      X_N    my    VGND    {inv_wn}   {inv_l}   1
yinvp   {inv_p}        X_N    my    VPWR    {inv_wp}   {inv_l}   1
"""

# The order that bowl.place chose at these sizes. It is given here because the search tries several orders
# that fail to route before this one, 88 s on one core against the drawing stage's 60 s on two.
ROWS = """
n: X_N yinvn VGND xinvn X | mx x0n B_N | mx x1n A_N | my y0n B | my y1n A
p: X_N yinvp VPWR xinvp X | mx x1p A_N | mx x0p B_N | my y1p A | my y0p B
"""

SITES = 15

# The tuning loop walks this grid in order, the last size fastest, and stops after CANDIDATES points. The pass
# devices are 0.48 um wide so that every pass L of the grid lies inside the hvt pfet's models at ss. The B edges
# that move the outputs wait for B or B_N to arrive through the constant branch, and are the first sizes'
# slowest. A constant branch wider than the data branch can't share its diffusion, so it stands in a strip of
# its own and needs more sites.
GRID = {
    "inv_p": ["pfet_01v8_hvt", "pfet_01v8"],
    "pass_l": [0.30, 0.45],
    "const_wn": [0.48, 0.55],
    "const_wp": [0.48, 0.78],
    "inv_wp": [0.63],
    "inv_wn": [0.36],
    "pass_wn": [0.48],
    "pass_wp": [0.48],
}
CANDIDATES = 16
BENCH = "fo4_and"
