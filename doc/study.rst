Fine-tuning study
=================

A wave-pipelined counter is balanced in two steps. Delay cells go into the
fast paths first, and the last few tens of picoseconds are then taken out by
sizing the muxes along them. The Stanford report (Delay Balancing of Wave
Pipelined Multiplier Counter Trees Using Pass Transistor Multiplexers,
section 3.1) tunes its mux in four ways and shows the fastest and slowest
path through it at each size, with four muxes as the load (its Figures 5 to
8, in a 0.8 um process). We ran the same four sweeps on bowl_ptm_1 in
SKY130, so that the tuning loop knows which sizes move the delay over a
useful range and what each one does to the spread and to the load on the
mux's inputs.

======  ===========================================  ==========================
Option  Swept                                        Range
======  ===========================================  ==========================
a       output inverter nfet W, pfet W 1.5 times it  0.36 to 1.26 um
b       pass nfet and pfet W together                0.36/0.42 to 1.08/1.08 um
c       pass L, at a pass W of 0.48 um               0.15 to 0.50 um
d       pass W and L at constant gate capacitance    0.84/0.15 to 0.44/0.39 um
======  ===========================================  ==========================

How a point is made
-------------------

Every point is bowl_ptm_1 drawn afresh. bowl/study.py loads
cells/bowl_ptm_1.py with its SIZES overridden, names the variant
bowl_ptm_1_a3 and so on, and draws it in a folder of its own under
build/study. Widths wider than a row holds are split into fingers
(``pass_fingers_n``, ``pass_fingers_p`` and ``inv_fingers`` in SIZES), and a
width in the tables is always the device's whole width over its fingers.
The variant is then signed off for drc and lvs with ``signoff run --only
drc,lvs`` on a configuration of its own, extracted with ``signoff
extract``, and simulated at tt (1.80 V, 25 C) and ss (1.60 V, 100 C).
Nothing is scaled on paper.

Each point starts at the width that the sweep table in bowl/study.py gives
it and is drawn at wider widths until it routes, or until routing has
failed at four widths. A width where the order search finds no order that
fits does not count, but no point goes more than six sites past its own
width. The starting widths are the least that routed in a trial run that
was allowed four more sites, starting from our first guesses, so widths
narrower than the guesses were not tried. Option d's points start at the
base's 7 sites, and its first point at 12. A point that still does not
route, or that fails drc or lvs, is kept in the table with the order
search's, the router's or signoff's message.

The bench is the FO4 bench of doc/cells.csv. Y drives A0 of four base
bowl_ptm_1 with their A0 transmission gates on, on a supply of their own.
A0 and A1 are driven by an inverter of the base output inverter's sizes with
2 fF on the net, and S and S_N come from straight ramps of 53.13 ps (20 to
80 %). Every arc is simulated on both edges in every legal side state, 12
edges in all, and the table keeps the fastest and the slowest with the
spread between them. Delays run from 50 % of the pin's swing to 50 % of
Y's.

The same run measures the capacitance of three inputs on the extracted
netlist, each from its own source: the charge over the nanosecond after
the pin starts a 100 ps rise, over the supply.

========  =====================================================================
Column    Measurement
========  =====================================================================
S         S rises while S_N falls, the mean over the four states of A0 and A1
S_N       S_N rises while S falls, the same four states
A0        A0 rises alone, the mean over the four legal states of S, S_N and A1
S gate    as S, on the point's schematic at tt with each device as a single
          finger, so the devices' own gate capacitance with no wiring
========  =====================================================================

Option d holds S gate within 2 % of its first point (0.84/0.15 um,
1.482 fF). Holding W times L would not do, because the overlap
capacitance scales with W alone. The search runs two schematic decks: one
gives a straight line of capacitance against W at each L, and the second
checks the line's width and one 10 nm step either side, keeping the
nearest (``pick`` in bowl/study.py, the narrower of two equally near).
The nfet and pfet share the width wherever it splits into fingers that the
rows and the models allow, each device in as few fingers as it can take, so
the two counts may differ. The n row takes one finger of up to 0.555 um,
and the models take an nfet finger down to 0.36 um up to L 0.18 um but only
down to 0.42 um above it. Equal widths therefore hold at L 0.15 and 0.17
um, where 0.84 and 0.77 um go into two n fingers (beside two p fingers and
one), and from L 0.29 um up in one finger each. From L 0.19 to 0.27 um the
equal width is too wide for one n finger and too narrow for two. There the
pass nfet is held at 0.555 um, one finger as wide as the n row takes, and
the pfet takes the rest of the capacitance in as few fingers as its row and
the models allow. ``check_capacitance`` enforces the 2 % rule, and the unit
tests check it with a point 1.9 % off, one 2.1 % off and one with no
measurement.

``make study`` writes doc/study.csv and the plots build/doc/study_a.png to
study_d.png, with the fastest and slowest paths against the swept size at
both corners. The figures below come from ``make study`` under
``taskset -c 5,6,7`` at commit f9e8a4e on 2026-12-20, which took 19 min 21
s on three cores, drawing of the library included. Every point but option
d's at L 0.17 um gave the same figures as the run at commit 5644e7f (6 min
1 s on eight cores, repeated at ed5f0e3 in 22 min 7 s on two), which drew
that point with the nfet held. The tap's repair then raised every cell's
psdm edge and brought the p row's widest finger down from 0.835 to 0.785
um. No point here has a p finger wider than 0.785 um, and ``make study``
under ``taskset -c 2-7`` at commit 045ec86, after that change, wrote the
same table row for row in 13 min 24 s on six cores. The base point at tt is simulated a second
time by benches/study_base.sp, a plain deck that shares no code with the
study. It gives the fastest and slowest paths, the capacitances of S, S_N
and A0 on the extracted netlist and that of S on the schematic, and
tests/test_study_bench.py holds each within 2 % of doc/study.csv.

Results
-------

Delays are in ps, capacitances in fF at tt and areas in um\ :sup:`2`. The
base (pass 0.36/0.42 um, inverter 0.42/0.63 um, all at L 0.15 um, 7 sites,
7.66 um\ :sup:`2`) gives 185 and 276 ps at tt, a spread of 91 ps, and 343 and
403 ps at ss, a spread of 60 ps. Its gate capacitance of S is 0.682 fF,
1.11 fF with the wiring, and S_N carries 1.16 fF. A0 presents 2.99 fF, the
mean over the states in which its transmission gate is on and off.

The wiring on the two selects changes from one layout to the next, because
the router can run the select's met1 over the cell from either S or S_N. At
a given size the two pins differ by up to 1.1 fF (option d at L 0.17 um),
and by 0.5 to 0.6 fF in option a (at 0.72 and 0.96 um), so a select driver
sees one figure or the other depending on the layout, and the tables give
both.

Option a: output inverter
~~~~~~~~~~~~~~~~~~~~~~~~~

======  ======  =====  ====  ====  ====  ======  ======  ======  ======  ======  ======
nfet W  pfet W  Sites  S     S_N   A0    tt min  tt max  spread  ss min  ss max  spread
======  ======  =====  ====  ====  ====  ======  ======  ======  ======  ======  ======
0.36    0.54    7      1.20  1.10  2.99  177     312     134     370     450     80
0.42    0.63    7      1.11  1.16  2.99  185     276     91      343     403     60
0.48    0.72    8      1.09  1.11  3.29  182     254     72      337     373     36
0.72    1.08    8      1.18  1.67  3.50  160     214     55      324     378     54
0.84    1.26    10     1.12  1.14  4.08  178     209     31      318     383     65
0.96    1.44    10     1.15  1.73  4.27  181     217     36      313     395     82
1.08    1.62    10     1.22  1.11  4.51  165     203     38      311     423     111
1.26    1.89    10     1.11  1.14  4.68  174     221     47      305     417     112
======  ======  =====  ====  ====  ====  ======  ======  ======  ======  ======  ======

At tt a wider inverter takes up to 73 ps off the slowest path (an S edge,
from the base's 276 ps to 203 ps) and at most 25 ps off the fastest (a data
input's edge, from 185 to 160 ps). That is the report's finding, that this
option moves the critical path over a broad range and the fast path hardly
at all. The narrowest inverter, 0.36/0.54 um, works the other way. It slows
the slowest path by 35 ps and speeds the fastest by 8 ps, so the spread at
tt grows from 91 to 134 ps. At tt the wider inverters narrow the spread
(91 to 31 ps), but at ss the picture turns round. There the fastest path
gains up to 38 ps on the base while the slowest gains at most 30 ps and
loses 20 ps at the widest sizes, so the spread grows from 60 to 112 ps.
The points do not lie on smooth curves, because each is a different layout
(7 to 10 sites, one to three fingers). The inverter's gate loads the mux
node, and with it the data input that is selected, so A0's capacitance
grows from 2.99 to 4.68 fF across the sweep. The gate load on S stays at
0.682 fF.

Option b: pass-transistor width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ======  =====  ======  ====  ====  ====  ======  ======  ======  ======  ======  ======
nfet W  pfet W  Sites  S gate  S     S_N   A0    tt min  tt max  spread  ss min  ss max  spread
======  ======  =====  ======  ====  ====  ====  ======  ======  ======  ======  ======  ======
0.36    0.42    7      0.682   1.11  1.16  2.99  185     276     91      343     403     60
0.42    0.48    7      0.787   1.18  1.27  3.22  189     283     94      334     401     67
0.48    0.54    8      0.894   1.28  1.36  3.81  196     287     91      343     408     64
0.72    0.84    12     1.359   2.21  2.11  5.09  203     294     90      389     442     53
0.84    0.90    11     1.525   2.33  2.21  4.95  205     298     93      373     435     62
0.96    0.96    12     1.691   2.73  2.49  5.94  214     304     90      389     446     57
1.08    1.08    11     1.902   2.64  2.84  5.64  207     301     94      368     438     70
======  ======  =====  ======  ====  ====  ====  ======  ======  ======  ======  ======  ======

Widening the pass devices threefold moves both paths by less than 30 ps at
tt and 46 ps at ss, and mostly slower rather than faster. The added junction
capacitance on the mux node seems to outweigh the lower on-resistance,
though we did not separate the two. The spread stays at 90 to 94 ps at tt
and 53 to 70 ps at ss. Meanwhile the gate load on S nearly triples (0.68
to 1.90 fF), A0 doubles (2.99 to 5.94 fF), and the cell grows from 7 to 11
or 12 sites once the devices need two fingers. The report's finding that
this option hardly moves the delay and is of little practical use holds in
SKY130.

Option c: pass-transistor length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  =====  ======  ====  ====  ====  ======  ======  ======  ======  ======  ======
Pass L  Sites  S gate  S     S_N   A0    tt min  tt max  spread  ss min  ss max  spread
======  =====  ======  ====  ====  ====  ======  ======  ======  ======  ======  ======
0.15    8      0.849   1.25  1.32  3.72  198     286     88      351     406     55
0.22    8      1.095   1.53  1.62  3.90  217     294     77      379     417     38
0.29    7      1.317   1.78  1.78  3.63  226     294     68      393     417     25
0.36    7      1.521   2.06  2.13  4.06  258     312     54      445     475     31
0.43    8      1.721   2.28  2.38  4.11  281     324     43      463     525     62
0.50    7      1.918   2.62  2.61  4.08  296     330     33      475     549     74
======  =====  ======  ====  ====  ====  ======  ======  ======  ======  ======  ======

Length is the strongest of the four levers on the fast path. From L 0.15 to
0.50 um the fastest path slows by 98 ps at tt and 124 ps at ss, in steps of
9 to 52 ps, while the slowest path (an S edge) slows by only 44 ps at tt.
The spread therefore falls from 88 to 33 ps at tt. At ss it falls to 25 ps
at L 0.29 um and grows again to 74 ps at 0.50 um, because there the slowest
path slows faster (475 to 549 ps beyond L 0.36 um). The report finds a
sufficient range with reasonable control and a moderate increase of the
spread. SKY130 bears out the range and the control, and at ss beyond L
0.36 um the growth of the spread too, but at tt the spread falls. The cost
is the load on S, which more than doubles (0.85 to 1.92 fF of gate) and so
slows whatever drives S. A0 moves only between 3.63 and 4.11 fF. This
sweep runs at a pass W of 0.48 um rather than the 0.42 um floor of the
models, because at 0.42 um the kit's ss model of pfet_01v8_hvt fails its
own parameter check from L 0.43 um (Dsub and Pclm go negative at 100 C),
and ngspice, run with that check off, then stops on a time step too small.

Option d: width and length at constant gate capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A width marked x2 is drawn as two fingers. From L 0.19 to 0.27 um the
pass nfet is held at 0.555 um and the pfet is wider, as above.

======  =======  =======  =====  ======  ====  ====  ====  ======  ======  ======  ======  ======  ======
Pass L  nfet W   pfet W   Sites  S gate  S     S_N   A0    tt min  tt max  spread  ss min  ss max  spread
======  =======  =======  =====  ======  ====  ====  ====  ======  ======  ======  ======  ======  ======
0.15    0.84 x2  0.84 x2  12     1.482   2.32  2.29  5.65  214     300     86      396     440     45
0.17    0.77 x2  0.77     11     1.483   3.24  2.16  4.60  201     288     87      357     422     66
0.19    0.555    0.94 x2  10     1.485   2.77  2.52  5.01  200     296     96      348     420     72
0.21    0.555    0.85 x2  11     1.481   2.17  2.26  4.45  211     303     92      373     434     60
0.23    0.555    0.76     -      1.477   -     -     -     -       -       -       -       -       -
0.25    0.555    0.68     8      1.484   1.86  1.90  4.34  222     296     74      378     420     42
0.27    0.555    0.60     8      1.486   1.94  2.00  4.33  232     299     67      396     427     31
0.29    0.54     0.54     8      1.471   1.93  1.98  4.28  239     302     63      414     437     23
0.31    0.52     0.52     8      1.482   1.95  2.00  4.24  246     305     59      429     453     24
0.33    0.50     0.50     7      1.489   1.98  2.05  3.90  244     305     60      425     446     21
0.35    0.48     0.48     7      1.492   2.01  2.04  3.82  248     305     57      433     455     22
0.37    0.46     0.46     7      1.491   2.17  2.14  3.51  254     311     57      441     468     27
0.39    0.44     0.44     8      1.486   2.11  2.11  3.85  269     318     50      456     494     39
======  =======  =======  =====  ======  ====  ====  ====  ======  ======  ======  ======  ======  ======

The gate capacitance of S stays within 0.8 % of the first point's at every
point. The sweep has three parts, and we read the ranges within each
rather than across them, because the layouts differ in kind.

* L 0.15 to 0.21 um, at 10 to 12 sites. The first point has two fingers
  of each pass device, and the second has equal widths of 0.77 um in two
  n fingers and one p finger. The next two hold the nfet at one finger of
  0.555 um beside a pfet of two fingers, up to 1.7 times the nfet. The
  fastest path (a data input rising, so Y falling) is up to 14 ps faster
  than at the first point. The spread is the widest of the sweep, 86 to
  96 ps at tt and 45 to 72 ps at ss.
* L 0.23 um was not drawn (see below).
* L 0.25 to 0.39 um, one finger of each device at 7 or 8 sites. The
  fastest path slows by 47 ps at tt (222 to 269 ps) and 77 ps at ss, and
  the slowest by 23 and 74 ps. The steps at tt are 15 ps or less, and one
  goes the wrong way: the fastest path is 1.5 ps faster at L 0.33 um
  (245.9 to 244.4 ps, a 7-site layout after one of 8). The spread at tt
  narrows from 74 to 50 ps. At ss it narrows from 42 to 21 ps at L 0.33 um
  and then grows again to 39 ps at L 0.39 um.

Over the whole sweep the fastest path at tt lies between 200 and 269 ps, a
range of 69 ps against option c's 98 ps, with the gate load on S held.

The report tunes its own counter this way because it holds the load on the
mux's inputs (section 3.1 asks for the least change of load on all inputs,
and Figure 8 holds that of the control inputs). In SKY130 that holds for
the gate of S and not for the data inputs. A0 falls from 5.65 fF at the
first point to 3.51 to 3.90 fF at the narrowest widths, because a data
input sees the pass devices' diffusion and the mux node, and those shrink
with W. The wiring on S is not held either. It comes to 2.32 fF on the
12-site first point, 3.24 fF at L 0.17 um (where S_N carries 2.16 fF),
2.17 to 2.77 fF on the two-finger pfets and 1.86 to 2.17 fF on the
single-finger points.

At L 0.17 um the run at 5644e7f drew the nfet held at 0.555 um beside a
pfet of 1.06 um in two fingers, at 10 sites. Against that point the equal
widths take 11 ps off the slowest path at tt (299 to 288 ps) and narrow
the spread from 100 to 87 ps, and at ss they slow the fastest path by
10 ps (346 to 357 ps) and narrow the spread from 82 to 66 ps. They need
one site more, and S carries 1.1 fF more.

At L 0.23 um the pfet that holds the capacitance is 0.76 um in one finger,
since two fingers of 0.38 um are under the models' 0.42 um. With the nfet
at 0.555 um that leaves 0.595 um between the n and p diffusions, and at 7
to 10 sites the router found no path from S's wiring to its gate and a
met1 track for the pin. The point at L 0.25 um, with 0.675 um between the rows,
routes at 8 sites. The point stays in the table as a miss with the
router's message.

The sweep ends at W 0.44 um rather than the models' 0.42 um, because at
0.42 um the ss model of pfet_01v8_hvt leaks 0.1 uA when off at L 0.39 um
and 33 uA at L 0.41 um (1.6 V, 100 C), against about 2 pA at 0.44 um. With
that leakage A0 stopped 160 mV short of the supply in a trial run, and the
bench refused the edge.

What the loop takes from this
-----------------------------

Options c and d give the tuning loop a range of 50 to 100 ps on the fast
path at tt, and both narrow the spread there as L grows. Option d does so at a fixed gate load on S, but not at a fixed load on
the data inputs, so it is not isolated from the stage before the mux in
SKY130, and the loop must simulate a tuned mux with its real driver.
Option a is a strong lever on the slow path at tt in both directions but
widens the spread at ss, and option b only loads S and the data inputs.
Every option also changes the layout, and no sweep gives a smooth curve,
so candidates must be drawn and extracted, as the loop's plan already says.

Misses and faults found
-----------------------

* Option d at L 0.23 um: no width routes with the pfet in one finger of
  0.76 um, as above.
* The runs at 5644e7f and ed5f0e3 held the nfet at L 0.17 um as well,
  because the plan asked one finger of each device for equal widths,
  although the models take two n fingers of 0.385 um there. The plan now
  keeps equal widths wherever the rows and the models allow a split.
* In an earlier run the generator drew five two-finger variants (a at
  0.84 and 0.96 um, b at 0.72, 0.84 and 1.08 um) with poly gaps under
  poly.2 between the gate contacts of neighbouring fingers, and a at
  0.48 um at 7 sites with npc closer than licon.4 (0.09 um) to a
  diffusion contact. bowl/layout.py now joins one net's poly pieces that
  come that close and refuses npc within licon.4 of a diffusion contact, so
  those orders are refused and the router moves on. In the run above every
  drawn point passes drc and lvs.
* The kit's ss model of pfet_01v8_hvt at W 0.42 um is unusable from L
  0.39 um, as above. Our cells draw no such device.
