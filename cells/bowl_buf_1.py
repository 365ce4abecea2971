"""Buffer: X = A, two inverters."""

NAME = "bowl_buf_1"

PORTS = """
A  input
X  output
"""

FUNCTION = {"X": "A"}
KIT = "sky130_fd_sc_hd__buf_1"

SIZES = {
    "inv_wn": 0.42,
    "inv_wp": 0.78,
    "inv_l": 0.15,
    "inv_p": "pfet_01v8_hvt",
}

DEVICES = """
# name  kind       drain  gate  source  w         l        nf
inn     nfet_01v8  a_n    A     VGND    {inv_wn}  {inv_l}  1
inp     {inv_p}    a_n    A     VPWR    {inv_wp}  {inv_l}  1
invn    nfet_01v8  X      a_n   VGND    {inv_wn}  {inv_l}  1
invp    {inv_p}    X      a_n   VPWR    {inv_wp}  {inv_l}  1
"""

# the device order is left to the generator
SITES = 5
