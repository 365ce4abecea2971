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
useful range and what each one does to the spread.

======  ==========================================  ==============================
Option  Swept                                       Range
======  ==========================================  ==============================
a       output inverter nfet W, pfet W 1.5 times it  0.42 to 1.26 um
b       pass nfet and pfet W together               0.36/0.42 to 1.08/1.08 um
c       pass L, at a pass W of 0.48 um              0.15 to 0.50 um
d       pass W and L at constant gate capacitance   0.84/0.15 to 0.44/0.39 um
======  ==========================================  ==============================

How a point is made
-------------------

Every point is bowl_ptm_1 drawn afresh. bowl/study.py loads
cells/bowl_ptm_1.py with its SIZES overridden, names the variant
bowl_ptm_1_a3 and so on, and draws it in a folder of its own under
build/study. Widths wider than a row holds are split into fingers
(``pass_fingers`` and ``inv_fingers`` in SIZES), and a width in the tables
is always the device's whole width over its fingers. The variant is then
signed off for drc and lvs with ``signoff run --only drc,lvs`` on a
configuration of its own, extracted with ``signoff extract``, and simulated
at tt (1.80 V, 25 C) and ss (1.60 V, 100 C). Nothing is scaled on paper.

Each point starts at the width that the sweep table in bowl/study.py gives
it and is widened by up to two sites where it does not route. Those widths
are the least that routed in a trial run that was allowed four more sites,
starting from our first guesses, so widths narrower than the guesses were
not tried. The trial ran before the npc check below was added, and a at
0.48 um now needs one site more than the table gives. A point that still does not route, or that fails drc or lvs,
is kept in the table with the router's or signoff's message.

The bench is the FO4 bench of doc/cells.csv. Y drives A0 of four base
bowl_ptm_1 with their A0 transmission gates on, on a supply of their own.
A0 and A1 are driven by an inverter of the base output inverter's sizes with
2 fF on the net, and S and S_N come from straight ramps of 53.13 ps (20 to
80 %). Every arc is simulated on both edges in every legal side state, 12
edges in all, and the table keeps the fastest and the slowest with the
spread between them. Delays run from 50 % of the pin's swing to 50 % of
Y's.

The same run measures the capacitance of S: S rises and S_N falls over
100 ps, and the charge from S's source over the next nanosecond, divided by
the supply, is averaged over the four states of A0 and A1. ``s_cap_ff`` is
taken on the extracted netlist and includes the wiring. ``s_gate_ff`` is
the same measurement on the point's schematic at tt, with each device as a
single finger, so it is the devices' own gate capacitance.

Option d holds ``s_gate_ff`` within 2 % of its first point (0.84/0.15 um,
1.482 fF). Holding W times L would not do, because the overlap
capacitance scales with W alone. The search runs two schematic decks: one
gives a straight line of capacitance against W at each L, and the second
checks the line's width and one 10 nm step either side, keeping the
nearest. ``check_capacitance`` in bowl/study.py enforces the 2 % rule, and
the unit tests check it with a point 1.9 % off, one 2.1 % off and one with
no measurement.

``make study`` writes doc/study.csv and the plots build/doc/study_a.png to
study_d.png, with the fastest and slowest paths against the swept size at
both corners. The figures below come from the run at commit 06244a3 on
2026-12-20, which took 17 min 49 s under ``taskset -c 0,1``, drawing of the
library included, while a CI run kept two other cores of the machine busy.
An earlier run at commit 18062dd gave the same figures in 13 min 52 s. The base point at tt is simulated a second time by
benches/study_base.sp, a plain deck that shares no code with the study. It
gives the fastest and slowest paths and the capacitance of S on the
extracted netlist and on the schematic, and tests/test_study_bench.py holds
each within 2 % of doc/study.csv.

Results
-------

Delays are in ps, capacitances in fF and areas in um\ :sup:`2`. The base
(pass 0.36/0.42 um, inverter 0.42/0.63 um, all at L 0.15 um, 7 sites,
7.66 um\ :sup:`2`) gives 185 and 276 ps at tt, a spread of 91 ps, and 343 and
403 ps at ss, a spread of 60 ps. Its gate capacitance of S is 0.682 fF, and
1.11 fF with the wiring.

Option a: output inverter
~~~~~~~~~~~~~~~~~~~~~~~~~

======  ======  =====  ======  ======  ======  ======  ======  ======  ======
nfet W  pfet W  Sites  S wire  tt min  tt max  spread  ss min  ss max  spread
======  ======  =====  ======  ======  ======  ======  ======  ======  ======
0.42    0.63    7      1.11    185     276     91      343     403     60
0.48    0.72    8      1.09    182     254     72      337     373     36
0.72    1.08    8      1.18    160     214     55      324     378     54
0.84    1.26    10     2.23    184     222     38      330     410     80
0.96    1.44    10     1.15    181     217     36      313     395     82
1.08    1.62    10     1.22    165     203     38      311     423     111
1.26    1.89    10     1.11    174     221     47      305     417     112
======  ======  =====  ======  ======  ======  ======  ======  ======  ======

At tt a wider inverter takes up to 73 ps off the slowest path (an S edge)
but at most 25 ps off the fastest (A0 or A1 rising). That is the report's
finding, that this option moves the critical path over a broad range and
the fast path hardly at all. The base inverter is already at its smallest,
though, so here the option can only speed the cell up, and at tt it
narrows the spread (91 to 36 ps) rather than adding to it. Slowing a fast
mux this way, as the report would, is not open to bowl_ptm_1. At ss the
picture turns round. The fastest path gains up to 38 ps while the slowest
gains at most 30 ps and loses 20 ps at the widest sizes, so the spread
grows from 60 to 112 ps. The points do not lie on smooth curves, because
each is a different layout (8 to 10 sites, one to three fingers). At
0.84 um the router ran S across the cell, and its wiring doubled (2.23 fF
against about 1.15 fF at the other points). The inverter's gate loads the
mux node, and with it every data input, but leaves the gate load on S
alone (0.682 fF at every point).

Option b: pass-transistor width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ======  =====  ======  ======  ======  ======  ======  ======  ======  ======
nfet W  pfet W  Sites  S gate  S wire  tt min  tt max  spread  ss min  ss max  spread
======  ======  =====  ======  ======  ======  ======  ======  ======  ======  ======
0.36    0.42    7      0.682   1.11    185     276     91      343     403     60
0.42    0.48    7      0.787   1.18    189     283     94      334     401     67
0.48    0.54    8      0.894   1.28    196     287     91      343     408     64
0.72    0.84    12     1.359   2.21    203     294     90      389     442     53
0.84    0.90    11     1.525   2.33    205     298     93      373     435     62
0.96    0.96    12     1.691   2.73    214     304     90      389     446     57
1.08    1.08    11     1.902   2.64    207     301     94      368     438     70
======  ======  =====  ======  ======  ======  ======  ======  ======  ======  ======

Widening the pass devices threefold moves both paths by less than 30 ps at
tt and 46 ps at ss, and slower rather than faster. The added junction
capacitance on the mux node seems to outweigh the lower on-resistance,
though we did not separate the two. The spread stays at 90 to 94 ps at tt
and 53 to 70 ps at ss. Meanwhile the load
on S nearly triples (0.68 to 1.90 fF), and the cell grows from 7 to 11 or
12 sites once the devices need two fingers. The report's finding that this
option hardly moves the delay and is of little practical use holds in
SKY130.

Option c: pass-transistor length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  =====  ======  ======  ======  ======  ======  ======  ======  ======
Pass L  Sites  S gate  S wire  tt min  tt max  spread  ss min  ss max  spread
======  =====  ======  ======  ======  ======  ======  ======  ======  ======
0.15    8      0.849   1.25    198     286     88      351     406     55
0.22    8      1.095   1.53    217     294     77      379     417     38
0.29    7      1.317   1.78    226     294     68      393     417     25
0.36    7      1.521   2.06    258     312     54      445     475     31
0.43    8      1.721   2.28    281     324     43      463     525     62
0.50    7      1.918   2.62    296     330     33      475     549     74
======  =====  ======  ======  ======  ======  ======  ======  ======  ======

Length is the strongest of the four levers on the fast path. From L 0.15 to
0.50 um the fastest path slows by 98 ps at tt and 124 ps at ss, in steps of
9 to 52 ps, while the slowest path (an S edge) slows by only 44 ps at tt.
The spread therefore falls from 88 to 33 ps at tt. At ss it falls to 25 ps
at L 0.29 um and grows again to 74 ps at 0.50 um, because there the slowest
path slows faster (475 to 549 ps beyond L 0.36 um). The report finds a sufficient
range with reasonable control and a moderate increase of the spread.
SKY130 bears out the range and the control, and at ss beyond L 0.36 um the
growth of the spread too, but at tt the spread falls. The cost is the load
on S, which more than doubles (0.85 to 1.92 fF) and so slows whatever
drives S. This sweep runs at a pass W of 0.48 um rather than the 0.42 um
floor of the models, because at 0.42 um the kit's ss model of
pfet_01v8_hvt fails its own parameter check from L 0.43 um (Dsub and Pclm
go negative at 100 C), and ngspice, run with that check off, then stops on
a time step too small.

Option d: width and length at constant gate capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ======  =====  ======  ======  ======  ======  ======  ======  ======  ======
Pass L  Pass W  Sites  S gate  S wire  tt min  tt max  spread  ss min  ss max  spread
======  ======  =====  ======  ======  ======  ======  ======  ======  ======  ======
0.15    0.84    12     1.482   2.32    214     300     86      396     440     45
0.29    0.54    8      1.471   1.93    239     302     63      414     437     23
0.31    0.52    8      1.482   1.95    246     305     59      429     453     24
0.33    0.50    7      1.489   1.98    244     305     60      425     446     21
0.35    0.48    7      1.492   2.01    248     305     57      433     455     22
0.37    0.46    7      1.491   2.17    254     311     57      441     468     27
0.39    0.44    8      1.486   2.11    269     318     50      456     494     39
======  ======  =====  ======  ======  ======  ======  ======  ======  ======  ======

The gate capacitance of S stays within 0.8 % of the first point's. From L
0.29 to 0.39 um the fastest path slows by 30 ps at tt and 42 ps at ss, and
the slowest path by 16 and 57 ps. The steps at tt are 15 ps or less, and
one of them goes the wrong way (2 ps faster at L 0.33 um, a 7-site layout
between two of 8).
Against the first point the fastest path has moved 55 ps at tt. The spread
narrows from 86 to 50 ps at tt and stays between 21 and 45 ps at ss. This
is the report's method, which it chose for its own counter because the load
on the mux's inputs stays put. SKY130 bears out the range and the fine
control. The spread does not grow, and at tt it shrinks.

Two things differ from the report. First, the devices' load is held but
the wiring is not. The first point needs two fingers and 12 sites, and its
S wiring brings the extracted capacitance to 2.32 fF against 1.93 to
2.17 fF for the single-finger points. Second, the sweep has a gap. From L
0.17 to 0.27 um the widths that hold the capacitance (0.77 down to
0.57 um) fit neither one finger, because the n row holds at most 0.555 um,
nor two, because a pfet_01v8_hvt finger needs 0.42 um. Two n fingers beside
one p finger would draw most of them, but the order search of bowl/place.py
needs as many n as p fingers. Those six points are in the table as misses. The sweep ends at W 0.44 um rather than the
models' 0.42 um, because at 0.42 um the ss model of pfet_01v8_hvt leaks
0.1 uA when off at L 0.39 um and 33 uA at L 0.41 um (1.6 V, 100 C), against
about 2 pA at 0.44 um. With that leakage A0 stopped 160 mV short of the
supply in a trial run, and the bench refused the edge.

What the loop takes from this
-----------------------------

Options c and d give the tuning loop a range of 55 to 100 ps on the fast
path at tt, and both narrow the spread there. Option d does so without
changing the gate load that the mux presents to the select driver, so it is
the one to use between stages that are already balanced. Option a is a
strong lever on the slow path at tt but widens the spread at ss, and option
b only loads S. Every option also changes the layout, and no sweep gives a
smooth curve, so candidates must be drawn and extracted, as the loop's plan
already says.

Misses and faults found
-----------------------

* Option d, L 0.17 to 0.27 um: no finger split draws the width that holds
  the capacitance, as above.
* In an earlier run the generator drew five two-finger variants (a at
  0.84 and 0.96 um, b at 0.72, 0.84 and 1.08 um) with poly gaps under
  poly.2 between the gate contacts of neighbouring fingers, and a at
  0.48 um at 7 sites with npc closer than licon.4 (0.09 um) to a
  diffusion contact. bowl/layout.py now joins one net's poly pieces that
  come that close and refuses npc within licon.4 of a diffusion contact, so
  those orders are refused and the router moves on. In the run above every
  point passes drc and lvs, and a at 0.48 um routes at 8 sites.
* The kit's ss model of pfet_01v8_hvt at W 0.42 um is unusable from L
  0.39 um, as above. Our cells draw no such device.
