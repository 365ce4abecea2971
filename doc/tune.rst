Tuning loop
===========

Each logic cell of Bowl is sized by a loop, bowl/tune.py, against the
figures that matter for a wave-pipelined datapath: the spread of its FO4
delays over their mean at tt and ss, its sleep leakage and its area. A cell
description declares the sizes that the loop may move and a fixed grid of
values for each. The loop redraws the cell at every point of the grid,
signs each one off, extracts it, simulates it, and ranks the points. The
chosen sizes are then committed in the description and the views rebuilt,
so the library holds exactly the cell that the loop measured.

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
ramp of 53.13 ps from 20 to 80 %. The two rails of a pair ramp at the same
instant (at their drivers' inputs for a data pair), so skew between them is
not in these figures. Every arc is run on both edges in every legal side
state.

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

=============  ================================================================  =====
Cell           Grid                                                              Count
=============  ================================================================  =====
bowl_ptm_1     pull-up pfet_01v8_hvt or pfet_01v8; pass L 0.15, 0.25, 0.35 and   48
               0.45; inverter nfet 0.36 and 0.42; inverter pfet 0.55, 0.63 and
               0.78
bowl_xor2dr_1  as bowl_ptm_1                                                     48
bowl_and2dr_1  pull-up pfet_01v8_hvt or pfet_01v8; pass L 0.30 and 0.45;         16
               constant branch nfet 0.48 and 0.55, pfet 0.48 and 0.78;
               inverter 0.36/0.63
=============  ================================================================  =====

Ranking
-------

The ranking is a pure function of the table (``rank`` in bowl/tune.py).
Its bounds are the specification's leakage row for the cell's bench and
the locked area goal for the cell, the kit's area for the same function.

=============  ========================  ===============
Cell           Leakage row (pW)          Area goal (um2)
=============  ========================  ===============
bowl_ptm_1     3.66 (mux2i_1)            10.01
bowl_xor2dr_1  6.05 (xor2_1, xnor2_1)    17.52
bowl_and2dr_1  5.58 (and2_1, nand2_1)    10.01
=============  ========================  ===============

The key, best first, is the number of bounds missed, then whether the
leakage row is missed, then the greatest spread over mean across the two
corners. Every candidate within 2 % of the best such figure in its tier is
tied with it, and a tie goes to the lower leakage, then the smaller area,
then grid order. A value exactly at a bound meets it. The leakage row
comes second so that a leaky candidate never wins on speed, which matters
for the AND: even at its smallest routed width, 12 sites (13.14 um2), it
can't meet its area goal, so every AND candidate misses that bound. tests/test_tune.py checks the ranking on
the small tables of tests/cases, and the fault rank_least_spread in
signoff/bowl.toml plants a ranking by the least spread, which those tests
must catch.

Results
-------

bowl_ptm_1 was tuned first, by ``make tune TUNE=bowl_ptm_1`` at commit
0e5d1b7, and bowl_xor2dr_1 by ``make tune TUNE="bowl_xor2dr_1
bowl_and2dr_1"`` at commit ea10a1e once the chosen bowl_ptm_1 was in the
library. That run tuned the XOR and then stopped on the AND, whose every
candidate had failed in the order search (see below). The AND was tuned by
``make tune TUNE=bowl_and2dr_1`` at commit 0b606e7, whose work tree
differed only in this page. Each run's line in doc/tune.csv names it. On
eight cores the 48 candidates of bowl_ptm_1 took 10.5 minutes and the 48 of
bowl_xor2dr_1 34 minutes, most of it in routing the widths that failed. The
16 candidates of bowl_and2dr_1 took 18 minutes.

Every figure in the tables below comes from ``make tune-beside`` at commit
0f14434, which measured each library cell as drawn, its first sizes
(its description at commit 0e5d1b7, redrawn) and the kit's cells of the
same function on the loop's bench, with the library's tuned bowl_ptm_1 as
the load, into doc/tune_beside.csv. The library cells give the figures of
their chosen rows in doc/tune.csv.

In each table the spread and the mean delay are in ps, the ratio is the
spread over the mean, the leakage is in pW at tt and the area in um2. The
first sizes of the XOR and the AND are loaded here by the tuned
bowl_ptm_1, so their figures differ from those of doc/cells.csv at commit
a30f61d, which loaded them with the first bowl_ptm_1.

Against the kit, the Bowl cells trade mean delay for spread. The kit's
static CMOS cells have a spread over mean of 0.33 to 1.43, and bowl_ptm_1
and bowl_xor2dr_1 0.28 or less at both corners, while their mean delays at
tt are 14 % longer than mux2i_1's and 16 to 44 % longer than xor2_1's and
xnor2_1's. All three Bowl cells meet their leakage rows, and bowl_ptm_1 and
bowl_xor2dr_1 their area goals.

bowl_ptm_1
~~~~~~~~~~

=============  =========  =======  ========  =========  =======  ========  =======  ======
Cell           Spread tt  Mean tt  Ratio tt  Spread ss  Mean ss  Ratio ss  Leakage    Area
=============  =========  =======  ========  =========  =======  ========  =======  ======
first sizes         91.2    230.1     0.397       59.5    372.8     0.160     5.41    7.66
chosen              45.9    336.9     0.136       62.4    551.2     0.113     2.83    8.76
mux2i_1            399.7    295.8     1.351      563.0    433.8     1.298     3.66   10.01
=============  =========  =======  ========  =========  =======  ========  =======  ======

The loop chose bowl_ptm_1_t24: an hvt pull-up, pass L 0.45 um and an
inverter of 0.42/0.78 um, at eight sites. It meets both bounds, and its
spread over mean of 0.136 at tt and 0.113 at ss is well inside the
specification's 0.25.

The pull-up's threshold decided the leakage. Every candidate with a
pfet_01v8 pull-up leaks 55 to 167 pW, fifteen to forty-six times the
leakage row, so none can win however fast. Among the hvt candidates the
pass L set the leakage: 4.7 pW at L 0.15 um, 4.4 at 0.25, 3.4 at 0.35 and
2.8 at 0.45, with the inverter's sizes moving it by less than 0.05 pW.
Only L 0.35 and 0.45 meet the row's 3.66 pW. The inverter's pfet moved the
spread the most: at L 0.45 and an nfet of 0.42 um the spread over mean at
tt fell from 0.41 with a 0.55 um pfet to 0.30 with 0.63 and 0.14 with
0.78. The long pass gates cost speed, and the mean delay at tt rose from
230 to 337 ps. The cell grew from seven to eight sites, still under the
mux2i_1's area.

bowl_xor2dr_1
~~~~~~~~~~~~~

=============  =========  =======  ========  =========  =======  ========  =======  ======
Cell           Spread tt  Mean tt  Ratio tt  Spread ss  Mean ss  Ratio ss  Leakage    Area
=============  =========  =======  ========  =========  =======  ========  =======  ======
first sizes        160.1    299.5     0.535      189.3    497.5     0.380    10.89   15.33
chosen             103.3    369.7     0.280      168.6    601.5     0.280     5.76   15.33
xor2_1             364.7    318.7     1.144      501.6    467.7     1.072     2.41    8.76
xnor2_1            367.4    257.4     1.428      505.2    377.7     1.337     3.64    8.76
=============  =========  =======  ========  =========  =======  ========  =======  ======

The loop chose bowl_xor2dr_1_t23: an hvt pull-up, pass L 0.45 um and an
inverter of 0.42/0.63 um, at 14 sites. It meets the leakage row (5.76 pW
against 6.05) and the area goal, but its spread over mean, 0.280 at tt
and 0.280 at ss, misses the specification's 0.25, and no candidate of the
grid meets it: the least greatest spread over the 48 is that of t23.

As for bowl_ptm_1, only the hvt candidates at the longest pass L meet the
leakage row (5.7 to 5.8 pW at L 0.45 um, 7.0 to 7.1 at 0.35, 9.3 and more
below), and the pfet_01v8 pull-up leaks 110 to 335 pW. Unlike bowl_ptm_1,
the spread does not fall steadily with the inverter's pfet. The candidates
routed at 14, 15 or 16 sites, and their wiring moved the spread as much as
the sizes did: at L 0.45 um the greatest spread over mean ran from 0.28
to 0.61 over the six inverters, and the widest pfet gave the worst.

bowl_and2dr_1
~~~~~~~~~~~~~

=============  =========  =======  ========  =========  =======  ========  =======  ======
Cell           Spread tt  Mean tt  Ratio tt  Spread ss  Mean ss  Ratio ss  Leakage    Area
=============  =========  =======  ========  =========  =======  ========  =======  ======
first sizes        269.7    306.5     0.880      356.6    504.9     0.706    10.81   13.14
chosen             241.9    442.2     0.547      388.7    761.1     0.511     5.03   16.42
and2_1              88.5    230.8     0.384      114.5    348.9     0.328     4.13    6.26
nand2_1            120.2    162.4     0.740      132.5    230.9     0.573     1.45    3.75
=============  =========  =======  ========  =========  =======  ========  =======  ======

The loop chose bowl_and2dr_1_t8: an hvt pull-up, pass L 0.45 um, a
constant branch of 0.55/0.78 um beside the data branch's 0.48/0.48, and an
inverter of 0.36/0.63 um, at 15 sites (16.42 um2). It meets the leakage row
(5.03 pW against 5.58) and, like every AND candidate, misses the area goal.
Its spread over mean, 0.547 at tt and 0.511 at ss, is the least of the grid
and still twice the specification's 0.25.

In every hvt candidate the slowest edge at tt is B falling with A = 1,
which raises X_N once my has followed B down through the constant branch.
Widening that branch took the greatest spread over mean at L 0.45 um from
0.63 (t5, both branches 0.48/0.48) to 0.55 (t8), and the leakage from 5.62
to 5.03 pW, so that t5 misses the leakage row and t8 meets it. The wider
branch costs sites: with equal branches the cell routed at 12 and 13
sites, and with a wider constant branch at 14 to 17.

The first run of the AND, at commit ea10a1e, drew nothing. Its grid gave
the constant branch other widths than the data branch, and the order search
then asked one strip row to hold two widths. A column whose width or
threshold differs from its strip's now starts a strip of its own
(``shaped`` in bowl/place.py), which leaves every equal-width drawing as it
was (tests/test_place.py). One such candidate, with a constant pfet of 0.78
um, failed to route at 12 to 15 sites in about 13 minutes and routed at 16,
so the loop now tries every width up to six sites past the description's
rather than stopping after four that fail to route, and the AND's grid was
cut to the 16 points above.

The delay cell
~~~~~~~~~~~~~~

bowl_dly_1 was drawn to match one mux stage of the first sizes, and it was
not tuned. With the tuned bowl_ptm_1 at a mean FO4 delay of 337 ps against
230 ps before, it no longer matches one stage. The counter's balance
(counter:balance in signoff/pending) is still to be measured and will
decide its new size.

The proof
---------

``make check-tune`` (bowl/proof.py) proves the choice by re-simulation on
every landing, as a stage of ``make check`` with a bound of 15 minutes on
two cores. Its decks, benches/fo4_ptm.sp, fo4_xor.sp and fo4_and.sp, are
plain ngspice decks written from the definitions above and the header of
doc/cells.csv, and share no code with bowl/figures.py or bowl/tune.py. They
are also signoff's benches for the specification's spread and leakage rows
(see below), so signoff measures the library's cells on the same circuit.

Each deck holds one copy of the cell under its library name, its drivers
and its FO4 loads, and steps the inputs through every arc, both edges and
every side state in which the output follows the pin, one event every
6 ns. It measures each edge from 50 % of the pin to 50 % of the output,
prints it with the name that doc/tune.csv uses ("A1 rise to Y fall (A0=0
S=1 S_N=0)"), and prints ``fastest_ps``, ``slowest_ps``, ``mean_ps``,
``spread_over_mean`` and ``sleep_leakage_pw``. The leakage comes from one
more copy, set to each legal state in turn by ``alter`` and solved in an
operating point each, before the transient. The decks hold no models, no
corner and no cells: signoff, or the proof, supplies them.

For each tuned cell the proof reads doc/tune.csv and ranks the cell's rows
by the loop's own rule. The chosen point must be the description's. The
points it simulates are that point, each grid neighbour (one step in one
size, both ways where the grid has them) and every candidate that the
ranking tied with it; today's table ties none. Each is drawn by the
generator as the loop drew it, with its order searched, at the width that
doc/tune.csv records, so the loop's refusals of the narrower widths, which
cost most of its time, are not repeated and the width drawn is checked
instead. The drc and lvs sign-off is repeated only for a point whose row
stopped there. The point is extracted with ``signoff extract`` and run on
the deck at tt and ss, under the library cell's name through a subcircuit
that holds it alone. A bowl_ptm_1 point loads itself, as in the loop, and
the XOR and the AND are loaded by the library's bowl_ptm_1, whose sizes the
proof checks against its chosen row.

The proof fails where:

- a point's width differs from the table's, its spread over mean at either
  corner differs by more than 2 % or by more than 2 ps over the table's
  mean delay, whichever is larger, or its leakage differs by more than 2 %;
- a re-simulated candidate ranks ahead of the chosen point on the decks'
  figures by more than 2 %: by a better tier (fewer bounds missed, or not
  the leakage row), by a greatest spread over mean that leaves the chosen
  point outside the 2 % tie, or, inside the tie, by a leakage lower by more
  than 2 % (or an equal leakage and a smaller area). Grid order never
  counts;
- a point that the table records as drawn fails now, or one that it
  records as not drawn is drawn now or fails in another way. A neighbour
  that fails at the same stage with the same status as its row is listed,
  and the next point along that size is simulated instead;
- a deck's log lacks a figure, holds a garbled edge line, or prints a
  fastest, slowest or mean delay or a ratio that its edges don't give.

tests/test_proof.py checks these rules on the tables of tests/cases
(proof_*.csv, written by tests/cases/proof_cases.py): a neighbour ahead at
one corner only, each way round, passes; a spread 1.9 % off the table
agrees and 2.1 % off fails, as does a leakage 2.1 % off; a candidate ahead
by 1.9 % passes and by 2.1 % fails; an unroutable neighbour as recorded is
listed and the next point wanted, and one that fails otherwise, or draws,
fails. It also reads the logs of tests/cases/proof_deck_*.txt, a whole
one and four that must fail, and runs benches/fo4_ptm.sp on the library's
bowl_ptm_1 at tt against its chosen row of doc/tune.csv, edge by edge.

A run of ``python3 -m bowl.proof`` on the three cells, on two cores
(``taskset -c 0,1``) with the tree of the commit that added it, took
8 minutes 49 seconds and passed; as a stage of the clean-clone CI at
commit 909f0dd, also on two cores, it took 609 s. Each figure is the
deck's, with the table's in brackets; the leakage is in pW at tt.

==================  ===================  =====  ===============  ===============  ===================
Point               Role                 Sites  Ratio tt         Ratio ss         Leakage
==================  ===================  =====  ===============  ===============  ===================
bowl_ptm_1_t24      chosen               8      0.1363 (0.1362)  0.1130 (0.1132)  2.827 (2.827)
bowl_ptm_1_t48      pfet_01v8            8      0.2491 (0.2491)  0.4052 (0.4052)  165.531 (165.531)
bowl_ptm_1_t18      pass L 0.35          7      0.1762 (0.1762)  0.0589 (0.0589)  3.431 (3.431)
bowl_ptm_1_t21      inverter nfet 0.36   8      0.1589 (0.1588)  0.2107 (0.2108)  2.836 (2.836)
bowl_ptm_1_t23      inverter pfet 0.63   8      0.2953 (0.2953)  0.1386 (0.1384)  2.802 (2.802)
bowl_xor2dr_1_t23   chosen               14     0.2795 (0.2795)  0.2803 (0.2804)  5.760 (5.760)
bowl_xor2dr_1_t47   pfet_01v8            14     0.5725 (0.5725)  0.6512 (0.6512)  187.799 (187.799)
bowl_xor2dr_1_t17   pass L 0.35          15     0.3330 (0.3330)  0.3189 (0.3190)  7.071 (7.071)
bowl_xor2dr_1_t20   inverter nfet 0.36   15     0.3354 (0.3354)  0.4568 (0.4568)  5.779 (5.779)
bowl_xor2dr_1_t22   inverter pfet 0.55   15     0.4138 (0.4138)  0.3153 (0.3152)  5.736 (5.736)
bowl_xor2dr_1_t24   inverter pfet 0.78   16     0.4983 (0.4983)  0.5316 (0.5317)  5.812 (5.811)
bowl_and2dr_1_t8    chosen               15     0.5472 (0.5472)  0.5106 (0.5108)  5.029 (5.029)
bowl_and2dr_1_t16   pfet_01v8            15     0.7574 (0.7574)  0.8307 (0.8307)  187.067 (187.068)
bowl_and2dr_1_t4    pass L 0.30          15     0.6823 (0.6823)  0.4337 (0.4338)  5.872 (5.872)
bowl_and2dr_1_t6    constant nfet 0.48   16     0.5754 (0.5754)  0.4825 (0.4826)  5.044 (5.044)
bowl_and2dr_1_t7    constant pfet 0.48   14     0.5435 (0.5435)  0.6093 (0.6095)  5.608 (5.608)
==================  ===================  =====  ===============  ===============  ===================

The decks' spreads over mean agree with the loop's to within 0.08 % at tt
and 0.2 % at ss, and their leakages to within 0.02 %. Every neighbour ranks
behind its chosen point. Drawing took most of the time: a few seconds for a
bowl_ptm_1 point and up to three minutes for an XOR point at 15 sites, in
the order search and its routing, against about 9 s for each deck's run
(the files' times in build/check_tune).

Two drafts of the decks taught something. The first stepped the inputs
every 3 ns, and at ss the pass devices' internal node had not settled by
the next event: bowl_xor2dr_1_t22 gave 0.3226 at ss against the table's
0.3152, 2.3 % off, and the proof failed on it. With 5 ns or more the deck
gives 0.3153; the decks use 6 ns, so that every edge starts from the steady
state of its side state, as each copy of the loop's bench does. The first
draft also held one leakage copy for each legal state, which stayed in the
transient and made each run about four times slower.

The specification rows
~~~~~~~~~~~~~~~~~~~~~~

signoff runs the same decks at tt and ss on the library's extracted cells.
``signoff sim signoff/bowl.toml fo4_ptm`` (and fo4_xor, fo4_and) on the
tree of the commit that added the decks gave:

=============  ================  ================  ==============  ===================
Cell           Spread/mean tt    Spread/mean ss    Leakage (pW)    Rows
=============  ================  ================  ==============  ===================
bowl_ptm_1     0.1363            0.1131            2.827           both met
bowl_xor2dr_1  0.2795            0.2803            5.760           leakage met, spread
                                                                   not (0.25)
bowl_and2dr_1  0.5472            0.5106            5.029           leakage met, spread
                                                                   not (0.25)
=============  ================  ================  ==============  ===================

The two unmet spread rows stay in signoff/pending with these figures:
their chosen points have the least greatest spread over mean of all their
candidates in doc/tune.csv.
