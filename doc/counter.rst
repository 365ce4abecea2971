The (4,2) counter
=================

The counter adds four bits and a carry in, S + 2 (CO + COUT) = A + B + C + D + CIN, as the Stanford
report's counter does (its figure 4). Two dual-rail XOR stages (bowl_xor2dr_1) give t1 = A ^ B,
t2 = C ^ D and t = t1 ^ t2, and bowl_ptm_1 pairs select COUT = t1 ? C : A and CO = t ? CIN : D. The
longest path has three pass-and-inverter stages. In a wave pipeline every output must arrive in the
same window whatever the vector, so the counter is judged by the spread of its output times over
their mean, not by its slowest path.

Circuits
--------

==========  ==================================================================  ===================
Circuit     What it is                                                          Where
==========  ==================================================================  ===================
A           the counter as built, with no delay element                         flow/counter_a
B           A with bowl_dly_1 pairs on the mux data rails, so that every path   flow/block,
            from A B C D has three stages to S and CO and two to COUT, and CIN  flow/counter_b
            enters the third stage undelayed
C           B fine-tuned with library cells only                                not built
==========  ==================================================================  ===================

Each circuit sits on the same bench, which is also the routed block of the library (README, Counter
bench): eight bowl_inv_1 drive the input rails, a second copy of the same circuit takes S, CO and
COUT of the first on its A, B and CIN pairs, a bowl_tie_1 holds the second copy's C and D low, and
one instance of every other row cell sits on held nets. ``make block`` routes circuit B's bench and
extracts it flat with the wiring's capacitance (flow/extract.tcl). ``make counter`` does the same for
both circuits outside CI and runs the deck on each.

The deck
--------

bowl/counter.py writes the deck around the extracted netlist and measures what ngspice writes. The
input ports are driven by straight ramps of 100 ps (0 to 100 %), both rails of a pair together, at
tt and ss, with a maximum step of 10 ps and one thread. The second copy's outputs carry 4 fF a rail.
A vector lasts 4 ns, and each rail must sit within 10 % of a rail at the end of it.

==========  =======  ====================================================================
Run         Steps    Sequence
==========  =======  ====================================================================
one_sided   32       0000 to each value and back, CIN low
exhaustive  256      every ordered pair of values once, as a de Bruijn sequence, CIN low
function    32       the one-sided sequence with CIN high, which checks the function only
==========  =======  ====================================================================

Every 50 % crossing of every output rail of the first copy is taken, from the 50 % point of the
step's input ramps. Over a set of steps the fastest time is the earliest crossing of any rail of
a group, and the slowest the latest, a glitch on a rail that keeps its value included. This window
is what the next wave must miss, as the superimposed waveforms of the report's figure 9 show it.
The spread is slowest less fastest and the mean is their midpoint, as the report's table 3 takes it.
S, S_N, CO and CO_N form one group and COUT and COUT_N another, because COUT is one stage early by
design. Every step's final values are checked against the counter's function, and a wrong value
fails the run. The CIN-high pass is there because with CIN low a CO mux whose CIN_N input is tied
high gives the same outputs (tests/test_counter.py holds that case).

Results
-------

The table is doc/counter.csv, written by ``make counter`` at commit 1bcbd2b, whose work tree held
bowl/counter.py and circuit A's own load before they were committed. Times are in ps.

=========  ======  =======  =====  =======  =======  ======  ======  ======
Circuit    Corner  Vectors  Group  Fastest  Slowest  Spread  Mean    Ratio
=========  ======  =======  =====  =======  =======  ======  ======  ======
A          tt      32       S CO   302.1    1242.3   940.2   772.2   1.218
A          tt      32       COUT   356.6    901.2    544.6   628.9   0.866
A          tt      256      S CO   301.9    1251.7   949.8   776.8   1.223
A          tt      256      COUT   356.6    940.8    584.2   648.7   0.900
A          ss      32       S CO   491.9    2031.7   1539.8  1261.8  1.220
A          ss      32       COUT   572.3    1509.8   937.5   1041.0  0.901
A          ss      256      S CO   491.7    2075.5   1583.8  1283.6  1.234
A          ss      256      COUT   572.3    1563.3   991.1   1067.8  0.928
B          tt      32       S CO   569.7    1246.4   676.7   908.1   0.745
B          tt      32       COUT   530.6    944.8    414.2   737.7   0.561
B          tt      256      S CO   569.5    1285.2   715.7   927.4   0.772
B          tt      256      COUT   530.6    993.2    462.7   761.9   0.607
B          ss      32       S CO   969.7    2045.0   1075.3  1507.3  0.713
B          ss      32       COUT   857.6    1553.9   696.3   1205.8  0.578
B          ss      256      S CO   969.6    2132.5   1162.9  1551.1  0.750
B          ss      256      COUT   857.6    1651.5   793.9   1254.6  0.633
=========  ======  =======  =====  =======  =======  ======  ======  ======

The counter's own cells, without the bench's input inverters, load copy and spare cells, take
81.02 um2 in circuit A (three bowl_xor2dr_1 and four bowl_ptm_1) and 133.57 um2 in circuit B, whose
eight bowl_dly_1 add 52.55 um2 (the cells' LEF areas, as doc/cells.csv gives them).

The report's table 2 gives, in a 0.8 um process and from its midpoint mean, 0.23 to 1.06 ns for
circuit A, 0.62 to 1.02 ns for B and 0.69 to 0.85 ns for C. Those figures are context, not limits.

Balancing by stage count took circuit B's fastest S or CO crossing from 302 to 570 ps at tt and left
its slowest where it was, so the spread over mean fell from 1.22 to 0.75. It is still far from the
specification's 0.20. The stages are not equal: after tuning, bowl_dly_1's mean FO4 delay is 273 ps
against 337 ps for bowl_ptm_1 and 370 ps for bowl_xor2dr_1 (doc/cells.csv), so a path through delay
cells arrives early, and the XOR stages' own spread (0.28) adds to it. Circuit C, with delay cells
and drives chosen on this deck, is the next step (counter:balance in signoff/pending).

The waveforms of the 32 one-sided vectors at tt, superimposed as in the report's figure 9, are
written by ``make counter`` to build/doc/counter_a.png and build/doc/counter_b.png.

Sign-off
--------

The locked rows counter_spread, counter_spread_exhaustive and counter_cout_spread read this deck's
spread_over_mean, exhaustive_spread_over_mean and cout_spread_over_mean at tt and ss. signoff 1.6c
can't run a bench on the routed block. A command bench whose cell is the block stops the run
("bowl_counter is not in library.cells and has no [[cell]] entry"), and a deck bench that includes the
block's netlist is refused ("bench counter instantiates none of the cells bowl_ptm_1, ..."), because the
flat netlist holds no library cell. ``make counter-bench`` therefore runs the deck
on the block's extracted netlist as a stage of CI, fails on a wrong value or a run that can't be
measured, and prints each row beside its limit. The rows stand in signoff/pending under 'tool:' with
circuit B's figures.

Checks
------

The figure code is checked on its own by tests/test_counter.py, on crossing lists where no simulation
is needed: a late glitch sets the slowest time and an early one the fastest, the two groups a stage
apart keep their own figures, the earliest and the latest are found in either order, and a missing,
garbled or non-numeric crossing or a wrong final value fails. The same file checks that the 256-step
sequence holds every ordered pair once.

benches/counter_vector.sp is a plain deck with ``meas`` on the block's extracted netlist, for one
vector (0011 to 0001 at tt, S rising and CO falling). tests/test_counter.py runs it and the figure code
on the same step, and both the fastest and the slowest S or CO crossing agree within 1 ps.

The 10 ps step was set against a 1 ps step once, on the 32 one-sided vectors of the block at tt:
``python3 -m bowl.counter build/block/extracted/bowl_counter.spice --corners tt --runs one_sided
--step 1 --out build/counter/step1``, against the tt figures of ``make counter-bench``.

========  =========  =======  =======  ==========
Group     Time       10 ps    1 ps     Difference
========  =========  =======  =======  ==========
S CO      fastest    569.71   569.58   0.13
S CO      slowest    1246.43  1246.53  0.10
COUT      fastest    530.58   530.57   0.01
COUT      slowest    944.81   944.87   0.06
========  =========  =======  =======  ==========

The largest difference is 0.13 ps, well inside the 2 ps allowed. On one core the 1 ps run took 7
minutes 17 seconds, where the 10 ps run of the same vectors took about 80 s on one of two cores.
