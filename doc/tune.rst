Tuning loop
===========

Each logic cell of Bowl is sized by a loop, bowl/tune.py, against the
figures that matter for a wave-pipelined datapath: the spread of its FO4
delays over their mean at tt and ss, its sleep leakage and its area. A cell
description declares the sizes that the loop may move and a fixed grid of
values for each. The loop redraws the cell at every point of the grid,
signs each one off, extracts it, simulates it, and ranks the points. The
chosen sizes are then written into the description by hand and the views
rebuilt, so the library holds exactly the cell that the loop measured.

How a candidate is made
-----------------------

A candidate is the cell's description loaded with its SIZES overridden by
one grid point and renamed (bowl_ptm_1_t24 and so on). bowl/variant.py,
which the fine-tuning study uses as well, draws it in a folder of its own
under build/tune, starting at the description's SITES. Where no order fits
or none routes it tries wider widths, up to six sites more, and gives up
after four widths that fail to route. The drawn candidate is signed off
with ``signoff run --only drc,lvs`` on a configuration of its own and
extracted with ``signoff extract``. A candidate that does not draw, fails
drc or lvs, or fails to simulate stays in doc/tune.csv with its stage, its
status and the message, and is never ranked.

The bench is the FO4 bench of doc/cells.csv, run at tt (1.80 V, 25 C) and
ss (1.60 V, 100 C). Each output drives A0 of four bowl_ptm_1, with their
A0 transmission gate on and a supply of their own. bowl_ptm_1 is tuned
first and each of its candidates is loaded by four copies of itself. The
XOR and the AND are tuned after it, against the library's bowl_ptm_1 at
the sizes that the loop chose for it, and the loop refuses to tune them
while the description of bowl_ptm_1 differs from its chosen point. Every
data pin (an input on a source or drain, so the AND's B and B_N as well as
its A pair) is driven by a fixed inverter of 0.42/0.63 um (nfet_01v8,
pfet_01v8_hvt) with 2 fF on its net, and every other pin by a straight
ramp of 53.13 ps from 20 to 80 %. Every arc is run on both edges in every
legal side state.

==================  ===========================================================
Figure              Definition
==================  ===========================================================
mean delay          the mean of every edge's delay, 50 % of the pin's swing to
                    50 % of the output's
spread over mean    slowest less fastest delay, over the mean delay
sleep leakage       V times I over the supply and every held input, the mean
                    over the legal states, at tt
area                sites times 0.46 um times 2.38 um
==================  ===========================================================

Grids
-----

The study (doc/study.rst) showed that the output inverter's width and the
pass length move the spread, and the pass width hardly does. The grids
therefore move the inverter's nfet and pfet, the pass L and the pull-up's
threshold, and hold the pass devices at 0.48 um, which keeps every pass L
of the grid inside the models of pfet_01v8_hvt at ss. The AND's two muxes
each have a constant branch (B_N into the X mux and B into the X_N mux)
beside the data branch, and its grid sizes the constant branch apart. The
loop walks the grid with the last size fastest and stops after the count
that the description states (CANDIDATES), which is the whole grid here.

=============  =============================================================  =====
Cell           Grid                                                           Count
=============  =============================================================  =====
bowl_ptm_1     pull-up pfet_01v8_hvt or pfet_01v8; pass L 0.15, 0.25, 0.35,   48
               0.45; inverter nfet 0.36, 0.42; inverter pfet 0.55, 0.63, 0.78
bowl_xor2dr_1  as bowl_ptm_1                                                  48
bowl_and2dr_1  pull-up pfet_01v8_hvt or pfet_01v8; pass L 0.15, 0.30, 0.45;   48
               constant branch nfet 0.48, 0.55 and pfet 0.48, 0.78;
               inverter pfet 0.55, 0.78; inverter nfet 0.36
=============  =============================================================  =====

Ranking
-------

The ranking is a pure function of the table (``rank`` in bowl/tune.py).
Its bounds are the specification's leakage row for the cell's bench and
the locked area goal for the cell, the kit's area for the same function.

=============  ===================  ==============
Cell           Leakage row (pW)     Area goal (um2)
=============  ===================  ==============
bowl_ptm_1     3.66 (mux2i_1)       10.01
bowl_xor2dr_1  6.05 (xor2_1, xnor2_1)  17.52
bowl_and2dr_1  5.58 (and2_1, nand2_1)  10.01
=============  ===================  ==============

The key, best first, is the number of bounds missed, then whether the
leakage row is missed, then the greatest spread over mean across the two
corners. Every candidate within 2 % of the best such figure in its tier is
tied with it, and a tie goes to the lower leakage, then the smaller area,
then grid order. A value exactly at a bound meets it. The leakage row
comes second so that a leaky candidate never wins on speed, which matters
for the AND: at 12 sites (13.14 um2) it can't meet its area goal, so every
AND candidate misses that bound. tests/test_tune.py checks the ranking on
the small tables of tests/cases, and the fault rank_least_spread in
signoff/bowl.toml plants a ranking by the least spread, which those tests
must catch.

Results
-------

RESULTS
