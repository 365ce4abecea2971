# tapcell staggers the rows and repeats a tap every twice the distance within each row, so 7 um
# gives bowl_tap_1 at most 14 um apart in every row
tapcell \
  -distance 7 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
