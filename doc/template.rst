Row template
============

Every Bowl cell is drawn on one row template. A cell is 2.38 um tall, which
is seven met1 pitches of 0.34 um, and a whole number of 0.46 um sites wide.
VGND runs along the bottom edge and VPWR along the top, the n diffusion row
sits above VGND and the p row hangs below VPWR, and the n-well and implant
edges are at the same heights in every cell. Any two cells can therefore
abut, and a row flipped about a rail shares that rail with its neighbour.
The template is bowl/template.py, with every rule value in bowl/tech.py
under the kit's rule name. Lengths below are in um, with y measured up from
the cell's bottom edge. The rail, well, implant and marker values are the
code's, and tests/test_template.py reads them back with klayout.db from
every cell's GDS as drawn, against the tables below.

Site and rails
--------------

=============  =======================================================  ===================
Item           Value                                                    Set by
=============  =======================================================  ===================
Cell height    2.38                                                     7 x 0.34 met1 pitch
Site           bowl_site, 0.46 by 2.38, CLASS CORE, SYMMETRY Y          lef/bowl_site.lef
met1 rail      0.48 wide, centred on y = 0 (VGND) and y = 2.38 (VPWR)   m1.2
li1 rail       0.17 wide, under each met1 rail                          li.1
mcon           0.17 square at every site centre, x = 0.23 + 0.46 k      ct.1
=============  =======================================================  ===================

The rail width comes from the first routing track. A pin landing on the
track at y = 0.51 is 0.26 tall and reaches down to 0.38, while the rail
ends at 0.24. The 0.14 between them is m1.2.

Wells and implants
------------------

The n-well edge is at y = 1.13, between the widest diffusions the rows
allow. An n diffusion may rise from 0.235 to 0.79, which keeps difftap.9
(0.34) from the well, and a p diffusion may reach down from 2.145 to 1.36,
which keeps it inside its psdm by nsd.5a (0.125) and more than difftap.8
(0.18) inside the well. The well runs 0.19 past both cell sides and past
the top, so the wells of abutting cells and of the flipped row above
overlap into one, and a p diffusion at the end of a row is still enclosed
by more than difftap.8. sky130_fd_sc_hd has the same 0.19 overhang and 0.48
rails, which tests/test_template.py also reads from sky130_fd_sc_hd__inv_1
in the kit's GDS.

==========  ==============================  ==============================  ===========
Layer       Logic and fill cells            bowl_tap_1                      Rule
==========  ==============================  ==============================  ===========
nwell       y 1.13 to 2.57, x -0.19 to      same                            difftap.8,
            width + 0.19                                                    difftap.9
nsdm        y -0.19 to 0.915                y -0.19 to 0.19 and             nsd.5a, nsd.1
                                            1.295 to 2.19
psdm        y 1.235 to 2.57                 y 0.19 to 0.855 and             nsd.5a, nsd.1
                                            2.19 to 2.57
no implant  y 0.915 to 1.235                y 0.855 to 1.295
hvtp        y 1.13 to 2.38                  same
==========  ==============================  ==============================  ===========

Rows are mirrored, so every cell meets the cell across each rail upside
down. Each rail therefore has one implant across its band, 0.19 either
side of the cell edge: nsdm over VGND and psdm over VPWR, in every cell,
bowl_tap_1 included. In logic and fill cells nsdm ends nsd.5a above the
highest n diffusion edge, and psdm starts nsd.5a below the lowest p
diffusion edge. hvtp covers the p row from the well edge to the top edge,
so a pfet drawn on the template is a pfet_01v8_hvt. A p strip that holds
pfet_01v8 devices is cut out of hvtp with hvtp.4 (0.36) to spare, and a gap
that would end within hvtp.1 (0.38) of a cell side is widened to 0.38, so
that a neighbour's hvtp keeps its spacing.

Every cell of the library uses pfet_01v8_hvt pull-ups, the inverters,
buffers and tie cell included, and none uses pfet_01v8 today. The
standard-threshold pfet buys speed at a leakage that the specification's
rows don't allow: in the tuning loop every pfet_01v8 candidate of the
logic cells leaked 55 to 335 pW (doc/tune.rst), and bowl_inv_1 with a
0.78 um pfet_01v8 rises in 190 ps on the FO4 bench against 262 ps with
pfet_01v8_hvt, but leaks 164 pW against 1.34 pW, about a hundred times
sky130_fd_sc_hd__inv_1's 1.46 pW (each drawn, extracted and run on the FO4
bench of doc/cells.csv at tt).

Because of the overhang, a gap of up to three sites (1.38) between two
cells leaves their wells only 1.00 apart, under nwell.2a (1.27). Fill cells
close every gap in a row for this reason.

Taps
----

Logic cells are tapless. Their VPB and VNB pins are the n-well and the
substrate, and bowl_tap_1 ties both to the rails. It is one site wide. Its
p+ substrate tap (0.19 by 0.41 from y = 0.32, one licon) is joined by li1
to VGND, and its n+ well tap (0.19 by 0.64 from y = 1.42, one licon at the
top) to VPWR. Each tap keeps the opposite implant at n/psd.7 (0.13) or
more, whichever cell that implant belongs to:

===================  =======================================================  =====================
Edge                 Value                                                    Set by
===================  =======================================================  =====================
p+ tap bottom        0.32, 0.13 above the nsdm of the VGND band               nsd.7
p+ tap top           0.73, one licon with 0.12 above and below it             licon.1, licon.7
tap psdm top         0.855                                                    nsd.5a
other cells' psdm    1.235, nsd.1 (0.38) above the tap's psdm                 nsd.1
tap nsdm bottom      1.295, nsd.1 above the other cells' nsdm                 nsd.1
n+ tap               1.42 to 2.06, nsd.5a inside its nsdm and 0.13 below the  nsd.5a, nsd.7,
                     psdm of the VPWR band                                    difftap.10
tap to cell side     0.135 on each side, which keeps both taps 0.13 from the  nsd.7
                     neighbours' implants
===================  =======================================================  =====================

The substrate tap sets the p row's floor. A cell of 0.46 has no room for
licon.7 across the tap, so the tap is a licon and twice licon.7 tall, and
its psdm must still end nsd.1 below the psdm of the cells beside it. That
puts every cell's psdm edge at 1.235 and the lowest p diffusion edge at
1.36, 0.05 higher than difftap.8 alone would allow, so a p finger is at
most 0.785 wide. Running the tap's psdm up to meet its neighbours' instead
leaves a psdm neck 0.11 wide at the cell side, which the kit's KLayout deck
reports as psdm.2. sky130_fd_sc_hd__tapvpwrvgnd_1 draws its taps the same
way, 0.32 from each rail centre, in a taller row.

bowl_tap_1 is placed at most 14 apart in every row, inside the 15 that
signoff's tap_distance_um allows for sky130 and that the kit's latch-up
rules LU.2 and LU.3 set from diffusion to tap.

The kit's decks do not see a tap too near the opposite implant. The
KLayout deck checks nsdm over psdm only over diff, and Magic rebuilds the
implants from its device types, so signoff's drc, abutment and routed
checks all passed the tap of commit 8f31b92, whose psdm covered its VGND
band and whose nsdm covered its VPWR band. bowl/implants.py is our own deck
for what they miss. It reports every diff or tap within nsd.7 (euclidean)
of the opposite implant, touching or under it included, since we draw no
butted junction, and every overlap of nsdm and psdm. ``make implants``
runs it on every cell placed against every other (side by side in each
flip, and across each rail at each site offset, turned either way) and on
the routed block, and CI runs it after the block. On the block that ``make
block`` routes at 8f31b92, ``python3 -m bowl.implants --block`` reports 52
findings: 18 overlaps of nsdm and psdm (3.15 um2 in all), 17 under nsd.7
and 17 under psd.7. With the tap above, ``make implants`` reports none in
the 3520 placements of the eight row cells and none in the routed block.
The fault fill_nsdm_past_the_band in signoff/bowl.toml draws the fill
cells' nsdm 0.32 below their edge, over the substrate tap of a bowl_tap_1
mirrored across VGND, and the deck must fail on it.

Pins and tracks
---------------

Pins are drawn in li1, and in-cell wiring uses li1 and met1 only. met1
tracks sit at y = 0.17 + 0.34 k. The tracks at 0.17 and 2.21 lie under the
rails and are lost, and five remain: 0.51, 0.85, 1.19, 1.53 and 1.87. The
in-cell router (bowl/router.py) takes every pin to a point on one of these
tracks, at a site centre (x = 0.23 + 0.46 k) where the block's vertical met2
tracks run. There an mcon fits with a 0.32 by 0.26 met1 landing that clears
all other in-cell met1 by m1.2. The landing holds the met1 of an mcon (ct.1
with m1.5 at the ends and m1.4 at the sides, 0.29 by 0.23) and of a via1
stacked on it (via.1a with via.5a at the ends and via.4a at the sides, 0.32
by 0.26), so that the block's router can drop straight from met2 to the
pin. With the earlier landings (0.29 by 0.23, anywhere along a track),
OpenROAD's detailed router left 11 to 14 met1 spacing faults and shorts at
the XOR's inputs in the routed block. The landing is kept clear for the
block router but not drawn, and the pin's li1 label marks it. The met1 that wires a pin inside the cell
belongs to the pin too: it carries met1 pin shapes with the pin's label, and
the LEF lists it in the pin beside the li1, so that the block's router may
land on it rather than keep its distance. For bowl_ptm_1 the labels give
these landings.

===  ======  =========
Pin  x       Track y
===  ======  =========
A0   1.610   0.51
A1   3.450   0.51
S    2.530   1.19
S_N  1.150   1.19
Y    0.230   0.51
===  ======  =========

These are the li1 labels of bowl_ptm_1 as drawn at eight sites, and
tests/test_template.py checks this table against the drawing. Each pin's
li1.pin shape is one 0.17 square under its label, as in sky130_fd_sc_hd,
and not the whole wire, since Magic reads li1.pin as li1 and would hide a
gap in the wire beneath it. Laid along its track, every landing is at
least m1.2 from each met1 shape of the cell that it does not touch, which
tests/test_layout.py checks on every logic cell.

Device rows
-----------

===================  ==========================================  =======================
Item                 Value                                       Rule
===================  ==========================================  =======================
n diffusion          from y = 0.235, top at most 0.79 (W up to   poly.8, poly.2,
                     0.555)                                      difftap.9
p diffusion          down from y = 2.145, bottom at least 1.36   poly.8, poly.2,
                     (W up to 0.785)                             nsd.5a
Gate contact         licon centre 0.275 or more above the n      licon.14, licon.9
                     diffusion, 0.32 or more below the p
Contact to gate      0.23 for L up to 0.19, so a contacted gate  licon.1, licon.11
                     takes one site
Diffusion end        0.125 past the outer contact centre         licon.1, licon.5a
Diffusion to side    0.135 or more                               difftap.3 / 2
Strip to strip       0.27                                        difftap.3
===================  ==========================================  =======================

The n row starts at 0.235 because the poly endcap (poly.8, 0.13) then ends
at 0.105, and the flipped row below ends its own at -0.105, poly.2 (0.21)
away. The p row mirrors this at the top. Every gate contact sits in the
channel between the rows, licon.14 (0.19) from the n diffusion and licon.9
(0.235) from the p diffusion. A description that gives its own ROWS can
widen a strip's contact-to-gate distance with PITCH.

nfets go down to W = 0.36. Inside areaid.standardc, Magic extracts an nfet
narrower than 0.42 as sky130_fd_pr__special_nfet_01v8 (and a narrow
pfet_01v8_hvt as sky130_fd_pr__special_pfet_01v8_hvt), so the schematic
generator writes those names, as for the 0.36 pass nfet in
cells/bowl_dly_1.spice. The kit models these devices only for L from 0.15
to 0.18, and check_size in bowl/tech.py refuses a narrow device outside
that range.

Device order and width
----------------------

A description either gives the order of its devices in ROWS, as
bowl_dly_1 does, or leaves it to bowl/place.py and gives only its width in
SITES. bowl_and2dr_1 gives the order that the search chose for its tuned
sizes, because the search routes several orders that fail before it
(88 s on one core with these sizes), and the tuning loop still searches
afresh for each candidate. Each finger of the row with fewer fingers is stood over a finger of
the other row that shares its gate, which makes one continuous poly column
with a single contact in the channel, or that shares both its diffusion
nets, which makes a transmission gate whose column is split into two gate
parts. The two contacts of a split column stand one above the other, so
such a pair is formed only where the channel between its diffusions is at
least 1.075 um high (0.36 um of n with up to 0.475 um of p, for example).
When the rows have different finger counts, each finger left over stands
in a column of its own with '.' in the other row, as in bowl_dly_1. Such a
column closes the other row of its strip, because '.' may stand only at a
strip's ends.

For every pairing, every order of the columns is chained left to right. A
column is turned to share diffusion with the strip before it wherever it
can, and a column that starts a strip, or starts one row of a strip, is
turned so that the next one can share with it. Because this works from the
left, an order and its mirror can be chained into different rows, and
both are scored.

Each order is scored by the tracks it needs at each place of the row (a
contact column, a gate column or the gap between two strips) against the
tracks that place offers. A net needs a track wherever it has terminals on
both sides, and a pin needs one more at the terminal place with the most
room, for its landing. Every place offers the five met1 tracks and the li1
tracks that the channel leaves:

=======================================  ==========
Place                                    li1 tracks
=======================================  ==========
gap between strips                       3
contact column with one row empty        2
contact column with two nets             1
contact column linked from n to p        0
gate column with one net                 2
gate column with one row empty           1
split gate column                        0
=======================================  ==========

A split column's two contacts are placed before routing and close the
channel, so the orders are ranked by the tracks short over the whole row,
then the worst shortfall at one place, the split columns, the total demand
and the number of places. Orders that score the same keep the order in
which itertools.permutations lists them over each sorted pairing, so of a
mirrored pair that ties, the one whose first column sorts before its last
goes first. At commit 2d4a7ef the rows' text broke ties instead, so both
mirrors of bowl_ptm_1's drawn order came first and each spent the router's
100 rounds before the drawn order routed, and ``python3 -m bowl.build
--only gds cells/bowl_ptm_1.py`` took 23 s. The six best
orders that fit the cell's sites are routed in turn, each with the router's
budget of 100 negotiation rounds. The first order that routes is drawn, and
it is written in the form of ROWS to
build/cells/NAME.rows, which ``make views`` copies to cells/NAME.rows beside
the schematic.

The width is set by SITES. The room that the chosen order leaves over
goes to every contact-to-gate step of the strips that hold more than one
gate column, in whole steps of the router's 0.115 grid, and what remains
centres the strips in the cell. ``python3 -m bowl.build --sites N`` draws a
cell at another width, which is how the widths below were tried.

The widths were tried with the router and landings of commit 760f270, one
``python3 -m bowl.build --only gds --sites N`` run for each cell and width,
and the order and round of each route found with the same router:

=============  ======  ===========================================================  =====
Cell           Sites   Result                                                       Drawn
=============  ======  ===========================================================  =====
bowl_ptm_1     6       none of the four orders that fit routes
bowl_ptm_1     7       the first order routes in round 22                           7
bowl_xor2dr_1  12, 13  none of the six best orders routes
bowl_xor2dr_1  14      the second order routes in round 31, after the first has     14
                       spent its 100 rounds
bowl_xor2dr_1  15      an order routes
bowl_and2dr_1  9       no order fits, since the two muxes share no net and need
                       three strips and ten sites at least
bowl_and2dr_1  10, 11  none of the six best orders routes
bowl_and2dr_1  12      the first order routes in round 78                           12
bowl_and2dr_1  13      an order routes
=============  ======  ===========================================================  =====

The tuning loop has since redrawn the three logic cells at the sizes that
it chose, and doc/tune.rst gives their widths. At their first sizes, the
XOR at 14 sites (15.33 um2) is smaller than sky130_fd_sc_hd__xor2_1
with xnor2_1 (17.52 um2, 16 of our sites), and the AND at 12 sites (13.14
um2) is larger than and2_1 with nand2_1 (10.01 um2, 9.1 sites). bowl_ptm_1
was drawn at eight sites, with its order given and 0.46 steps in the pass
strip, before the router's history kept pace with the present price.

At commit 0d3d567, ``taskset -c 2 python3 -m bowl.build --only
gds,schematic,lef`` took 4.8 s for bowl_ptm_1, 12.7 s for bowl_xor2dr_1 and
19.0 s for bowl_and2dr_1, and ``taskset -c 2,3 make -j2 drawing`` took 24 s
for every cell, inside the drawing stage's 60 s on two cores. The XOR's
drawn order now comes first. Before, an order of the same score came ahead
of it by its text and spent its 100 rounds.

Markers
-------

areaid.standardc (81/4) covers the whole cell, and prBoundary (236/0) is its
outline, both from (0, 0) to (width, 2.38). The LEF writer takes the cell's
size from prBoundary and refuses a cell whose outline is off the template.

Picture
-------

.. image:: ../build/doc/bowl_ptm_1.png
   :width: 100%

The picture is built, not committed. ``make picture`` draws bowl_ptm_1 if
needed and runs doc/render.py, which renders build/gds/bowl_ptm_1.gds in
the kit's KLayout colours (sky130A.lyp, every layer shown) into
build/doc/bowl_ptm_1.png, 1600 px wide. What follows describes the image
made by ``make picture`` on 2026-12-20.

The cell is eight sites (3.68) wide, at the sizes that the tuning loop
chose (doc/tune.rst). The blue met1 rails, labelled VPWR and VGND, run along
the top and bottom edges with eight mcons each at the site centres. The
magenta box is the cell outline. The thin green n-well outline starts at
1.13 and stands out past both sides and the top, the white hvtp dither
fills the same upper part inside the cell, and a thin red line at 0.915
marks the top of nsdm. The green n diffusions lie along the bottom (the
0.42 inverter strip on the left, the 0.48 pass strip on the right) and the
p diffusions mirror them along the top, where the inverter's pfet is 0.78
tall. Three red poly columns cross the rows: the inverter's narrow one on
the left, continuous with a single gate contact, and the two wide select
columns of the pass strip (L 0.45), each split into an n part and a p part
with their contacts in the channel. li1 and met1 (dark blue) carry the
signals through the channel.
