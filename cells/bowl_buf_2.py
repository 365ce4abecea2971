"""Buffer of twice the drive: X = A, an inverter into one of two fingers that share diffusion."""

NAME = "bowl_buf_2"

PORTS = """
A  input
X  output
"""

FUNCTION = {"X": "A"}
KIT = "sky130_fd_sc_hd__buf_2"

SIZES = {
    "inv_wn": 0.42,
    "inv_wp": 0.78,
    "inv_l": 0.15,
    "inv_p": "pfet_01v8_hvt",
    "out_fingers": 2,
}

DEVICES = """
# name  kind       drain  gate  source  w         l        nf
inn     nfet_01v8  a_n    A     VGND    {inv_wn}  {inv_l}  1
inp     {inv_p}    a_n    A     VPWR    {inv_wp}  {inv_l}  1
invn    nfet_01v8  X      a_n   VGND    {inv_wn}  {inv_l}  {out_fingers}
invp    {inv_p}    X      a_n   VPWR    {inv_wp}  {inv_l}  {out_fingers}
"""

# the device order is left to the generator
SITES = 6
