Design review
=============

The plan for Bowl (*Bowl architecture*) went through a design review before
any cell was drawn, and each of the eight findings in *Design review of the
architecture* changed the plan. The first table keeps those findings with the
test or run that covers each one today. Where that test belongs to a part that
is not built yet, the table names the part. The second table holds five cases
that were filed later against the plan or the views. The first four are
decided by a stage count from the plan or by one short ngspice run, and the
fifth by how the views are built. The third table holds the findings
of the first review of what had landed, after the first cells, the Liberty
views and the routed block, the fourth those of the second, after the
fine-tuning study, and the fifth those of the third, at commit 8f31b92. The
sixth holds the findings of the review of the tuning loop, its proof and the
specification rows (*Design review of the architecture*, findings 9 to 13), and
the seventh those of the review of the counter bench (findings 14 to 18).

Runs
----

Every measured figure on this page comes from one of these runs, made from
the repository root except run B, which ran in a copy of it. Runs C and D
used the GDS that ``make library`` had drawn into build/gds. Runs A to D
were made on 2026-12-19 at commit 0fe0c7a, when bowl_ptm_1 was drawn at eight
sites with its order given, and their figures belong to that drawing.

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - Run
     - Command
     - Result
   * - A
     - ``signoff run signoff/bowl.toml --only faults --out /tmp/faults_out``
     - ptm_select_data_swap is caught. Logic passes on the clean copy and
       fails on the planted one at tt and at ss (39 of 96 steps differ).
   * - B
     - On a copy of the project with
       ``patch -p1 < tests/faults/ptm_select_data_swap.patch`` applied:
       ``python3 -m bowl.build --only gds,schematic cells/bowl_ptm_1.py``,
       ``make library``, then
       ``signoff run signoff/bowl.toml --only drc,abutment,lvs,logic --out /tmp/planted_out``
     - drc, abutment and lvs pass (bowl_ptm_1: 6 devices and 9 ports
       match). Logic fails at tt and at ss, 39 of 96 steps differ.
   * - C
     - ``signoff run signoff/bowl.toml --only drc,abutment,lvs --out /tmp/drawn_out``
     - All six cells pass drc and lvs, and abutment passes.
   * - D
     - ``signoff extract signoff/bowl.toml bowl_ptm_1``, then
       ``ngspice -b benches/second_review_ptm.sp``
     - The figures under `The bowl_ptm_1 bench`_.
   * - E
     - ``make block``, then ``signoff run signoff/bowl.toml --only routed``,
       on 2026-12-20 at commit 760f270
     - The block of flow/block (bowl_column: four bowl_and2dr_1, four
       bowl_xor2dr_1, four bowl_ptm_1 and eight bowl_dly_1, with taps and
       fill) routes with no violation from OpenROAD's detailed router, and
       the routed check passes. Magic and KLayout find no violation, and
       152 devices match.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 30 33

   * - #
     - Finding and its failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - CI budget broken by the tuning loop. With 64 one-minute candidates in
       CI and the ranking fault caught by the same command, signoff runs the
       loop again on a clean and a planted copy. A landing pays for the loop
       three times and overruns the 60-minute bound on two cores.
     - high
     - The full grid runs only in ``make tune``, outside CI. The ranking is a
       pure function tested on a committed table, and the optimum proof
       simulates only the chosen point and its neighbours. The budget table
       has a row for every CI stage.
     - .ci/run prints the time of each stage that ``make check`` runs
       (drawing every cell, extraction and characterisation at tt and ss,
       the routed block, the implant check, unit tests, ``make
       check-tune`` and the whole signoff run with its fault copies)
       against its bound. A stage over its bound, or a total over 58
       minutes, fails CI. ``make tune`` itself runs outside CI.
   * - 2
     - Ranking fault can go uncaught. At tt and ss, ss gave the larger spread
       for every candidate, so ranking on the least or the greatest spread
       over corners picks the same candidate and the planted fault passes.
     - high
     - A committed table in tests/cases whose corners order the candidates
       differently. Candidate P has 10 ps at tt and 30 ps at ss, Q has 20 ps
       and 25 ps. The right ranking picks Q and the planted one picks P.
     - tests/cases/tune_corners_pq.csv and tune_corners_qp.csv in
       tests/test_tune.py, and the fault rank_least_spread in
       signoff/bowl.toml, which plants a ranking by the least spread and
       must make those tests fail. The proof's tables hold a neighbour
       ahead at one corner only, each way round (tests/test_proof.py).
   * - 3
     - Mux pin swap cannot fail LVS. The schematic and the layout are both
       drawn from the cell description, so swapping S and A0 there moves both
       views and netgen still matches them.
     - high
     - The fault expects the logic check to fail, and its build redraws only
       bowl_ptm_1's GDS and schematic.
     - The ``[[fault]]`` ptm_select_data_swap in signoff/bowl.toml (patch
       tests/faults/ptm_select_data_swap.patch, build
       ``python3 -m bowl.build --only gds,schematic cells/bowl_ptm_1.py``,
       ``fails = "logic"``). Run A caught it at tt and ss, and in run B the
       planted copy still passed drc, abutment and lvs.
   * - 4
     - Routed block fails DRC without fill cells. Every cell's n-well runs
       edge to edge, so a gap of one or two sites (0.46 um or 0.92 um) puts
       two wells closer than nwell.2a allows (1.27 um). A wider gap leaves a
       well with no tap.
     - high
     - bowl_tap_1 and the fill cells come with the first routed block, and
       the flow's FILL_CELLS names them.
     - bowl_fill_1, bowl_fill_2, bowl_fill_4 and bowl_tap_1 are drawn and
       pass drc, abutment and lvs (run C). flow/platform names the fill
       cells in FILL_CELLS, and signoff's routed check passes on the block
       of flow/block, the partial products and (4,2) counter of one
       multiplier column (run E).
   * - 5
     - The flow rewrites the balanced netlist. With the flow's defaults,
       timing-driven placement removes buffers, port buffering inserts them
       and repair resizes and swaps cells. The block loses cells that the
       routed check needs, and the balanced paths change.
     - medium
     - GPL_TIMING_DRIVEN = 0, DONT_BUFFER_PORTS = 1, every instance
       dont_touch and no repair steps.
     - flow/platform and flow/block set these, with every repair, resize
       and tie step off. tests/test_block.py compares the instances of the
       synthesised and the final netlists of the block after every build,
       with taps and fills as the only additions, and its own cases fail
       on a netlist with a cell removed, added or swapped.
   * - 6
     - The 0.42 um device floor rested on a false model claim. The combined
       library does model sky130_fd_pr__special_nfet_01v8 at every corner,
       for W from 0.36 um to 0.42 um and L from 0.15 um to 0.18 um only.
     - medium
     - nfet W from 0.36 um, with L at most 0.18 um below 0.42 um. The
       schematic writes the special device name that Magic extracts, and
       bowl/tech.py refuses any size outside the model ranges before
       anything is drawn.
     - tests/test_tech.py tries a point just past each range (an nfet of
       0.35 um, one of 0.36 um at L = 0.19 um, a pfet of 0.41 um, L =
       0.145 um). bowl_ptm_1's pass nfets are 0.36/0.15, Magic extracts them
       as sky130_fd_pr__special_nfet_01v8 (run D's extraction), and the cell
       passes lvs (run C).
   * - 7
     - Sleep leakage misses the pass-gate path. In half of bowl_ptm_1's
       legal states (S = 1, A1 = 0, A0 = 1 for example) the largest leakage
       runs from one held data input to the other through the off
       transmission gate, and the supplies see none of it.
     - medium
     - Sleep leakage is the sum of V times I over every source, held inputs
       included. Liberty's leakage stays supplies-only, as signoff compares
       it.
     - tests/test_figures.py runs bowl_ptm_1 in the state A0 = 1, A1 = 0,
       S = 1, S_N = 0 and compares the sleep leakage that bowl.figures
       takes for that state (doc/cells.csv reports the mean over the legal
       states) with the V times I of every source, from an operating
       point written apart in the test, each source within 2 %. That run
       also showed that most of the held-input current in the finding is
       ngspice's default gmin (1e-12 S) across reversed junctions: at
       1e-18 S held A0 carries 0.079 pW of about 4.1 pW. The figures now
       lower gmin to 1e-18 S, and Liberty's leakage takes 1e-15 S, the
       value that signoff's arcs check also uses.
   * - 8
     - The fourth fine-tuning option was not constant capacitance. Holding W
       times L does not hold the gate load, because overlap capacitance
       scales with W alone. From a minimum-size base the option also has no
       legal second point.
     - medium
     - Hold the simulated gate capacitance of the pass devices. Start from a
       pass width of 0.84 um and step L up until W reaches its minimum.
     - check_capacitance in bowl/study.py holds each point's gate
       capacitance of S, simulated on its schematic, within 2 % of the
       first point's (0.84/0.15 um, 1.482 fF). tests/test_study.py checks
       it at 1.9 % and 2.1 % off and with no measurement, and checks the
       committed doc/study.csv against it. In the study's run at commit
       06244a3 the option's points lie within 0.8 %.

Cases filed against the plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 32 10

   * - #
     - Case
     - Verdict
     - Rule for the later part
     - Part
   * - 1
     - Chained counters. In a row of (4,2) counters each COUT drives the next
       column's CIN at the same level. Circuit B pads every path to three
       stages, so COUT leaves at three stages and the CIN to S and CO paths
       add three more. Neither vector set moves CIN, so the spread never shows
       it.
     - **Holds**, by stage count from the counter table (*Bowl
       architecture*, The (4,2) counter). A and B reach COUT through t1 as
       its select (two stages), and A and C enter COUT's mux as data (one
       stage). CIN is data to the last stage of S and CO (one stage). Padded
       to three each, the path from one column's inputs through COUT and CIN
       to the next column's S and CO has six stages, against three for that
       column's own inputs. No simulation serves, because the counter is not
       built.
     - COUT is balanced at exactly two stages (one bowl_dly_1 on each of its
       data inputs, A and C). CIN drives the S and CO stage with no delay
       element. Every path from A to D into S and CO has exactly three
       stages, including the one through a neighbour's COUT and CIN (D
       reaches CO's data input through two bowl_dly_1). A COUT that leaves
       the row instead of feeding a CIN takes one bowl_dly_1, so it leaves
       the level at three stages. The spread is measured on two chained
       counters, the first one's COUT driving the second one's CIN, with
       vectors that move the inputs of both, over S and CO of both. The 32
       one-sided vectors and the 256 transitions with CIN low are kept for
       the side-by-side with Table 2 (section 3.2) and Table 3 (section 3.3)
       of *Delay Balancing of Wave Pipelined Multiplier Counter Trees Using
       Pass Transistor Multiplexers*.
     - counter
   * - 2
     - Ideal held data pins. With A0 = 0 and A1 = 1 held and S rising, the
       mux node of bowl_ptm_1 charges from A1 through the transmission gate.
       The bench holds A1 with an ideal source, while in the counter A1 is
       the previous cell's small inverter, whose resistance belongs in the S
       to Y delay.
     - **Holds.** In run D (``ngspice -b benches/second_review_ptm.sp``,
       2026-12-19) S to Y is 169.4 ps with A1 ideal and 218.2 ps with A1
       from an inverter of bowl_ptm_1's output sizes with 2 fF on its net,
       48.8 ps (29%) slower. A1 sags to 1.48 V while the mux node takes its
       charge.
     - In every bench behind a project figure (cell spread at the FO4 load,
       the tuning loop, the optimum proof, the study), every data pin of the
       cell under test, held or switching, is driven by an inverter of the
       Bowl output inverter's sizes (nfet_01v8 0.42/0.15, pfet_01v8_hvt
       0.63/0.15) with 2 fF on its net. A switching pin's inverter takes the
       straight ramp at its input, and delays and slews are taken at the
       cell's own pins. Select pins reach only gates and keep the straight
       ramp at the pin. Liberty tables keep the straight ramp at the pin
       with ideal held inputs, because signoff's arcs check compares them
       with straight-ramp simulations of its own.
     - characterisation, tuning loop. doc/cells.csv (``make figures``,
       bowl/figures.py) follows the rule.
   * - 3
     - Energy through held inputs. On the same edge Y falls, and the mux
       node charges from A1 rather than from VPWR, so an internal energy
       taken from the supplies leaves that charge out.
     - **Holds.** In run D (``ngspice -b benches/second_review_ptm.sp``,
       2026-12-19), from 1 ns to 4 ns, A1 delivers 7.18 fC (12.93 fJ) while
       bowl_ptm_1's VPWR takes back 0.97 fC (-1.75 fJ). The plan's
       supplies-only figure for this edge is -1.75 fJ, since Y falls and no
       load charge is subtracted. With A1 counted and the select pins' own
       energy taken out, it is 11.18 fJ. The driven bench draws the same
       7.18 fC through the pin, from the inverter's supply.
     - A cell's internal energy for the project's figures is the integral of
       V times I over every source of the bench for the edge (the cell's
       supplies, the source or driver supply behind each held data pin, and
       the switching pins' sources), less the energy delivered into the
       output load and less the energy that the switching pins' capacitance
       already accounts for. Load cells sit on a supply of their own and are
       left out. Liberty's internal energy stays supplies-only, as signoff's
       arcs check compares it. The unit test of this figure takes an edge on
       which a held pin carries charge (this one) and a sum worked out apart
       from the bench.
     - characterisation. doc/cells.csv follows the rule, and
       tests/test_figures.py compares one edge's energy and delay with
       benches/ptm_select_fo4.sp, a deck that shares no code with
       bowl.figures, within 3 %.
   * - 4
     - The comparison charges Bowl for cells that are not in the counter.
       The routed Bowl block also holds one of every other row cell, so its
       area, and its wiring and energy wherever those cells spread the
       counter out or hang on its nets, count against Bowl. The
       sky130_fd_sc_hd block holds the counter alone.
     - **Holds**, from the plan's text (*Bowl architecture*, The (4,2)
       counter). One routed block serves both signoff's routed check (every
       row cell used) and the comparison, which reports area and energy per
       vector side by side. No simulation serves, because neither block is
       built.
     - The comparison uses a Bowl block that holds only the counter, its
       input inverters, taps and fill, placed at the same core utilisation
       as the sky130_fd_sc_hd block and simulated with the same input
       drivers and output loads. The every-cell block stays as signoff's
       routed check and gives no figure to the comparison.
     - routed block, comparison
   * - 5
     - STA times a pair by its true rail alone and data-pin arrivals late, and
       Verilog never reads a complement rail.
     - **Holds**, by construction.
     - Match a pair's rails by design, and take skew and pipeline windows
       from ngspice.
     - characterisation

Findings of the first review of the landed work
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - #
     - Finding and its failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - li1.pin over the whole wire. Every li1 shape of a pin's net carried an
       identical li1.pin (67/16) shape, and Magic reads 67/16 as li1, so a
       li1 (67/20) wire missing from a port net was invisible to a reader of
       the unflattened GDS.
     - high
     - li1.pin is one 0.17 um square under each pin's label, as
       sky130_fd_sc_hd draws it. The LEF pin still lists the li1 under the
       label and the pin's met1.
     - tests/test_layout.py checks that each logic cell's li1.pin shapes are
       exactly the landing squares, and refuses a pin shape over a whole
       wire. The ``[[fault]]`` ptm_li1_wire_missing (tests/faults/
       ptm_li1_wire_missing.py) deletes one li1 piece of a port net of
       bowl_ptm_1 and fails lvs. signoff's lvs flattens the cell without the
       pin layers, so that fault was also caught before the fix. It guards
       the wire, and the unit test guards the pin shapes.
   * - 2
     - Energy checked against its own waves. tests/test_figures.py
       recomputed one edge's energy from the waves that bowl.figures wrote,
       so a fault in the bench moved both sides together.
     - medium
     - A plain ngspice deck that shares no code with bowl.figures measures
       the same edge.
     - test_select_edge_against_a_second_deck in tests/test_figures.py runs
       benches/ptm_select_fo4.sp on the extracted bowl_ptm_1 and holds its
       S to Y delay and the edge's energy to bowl.figures' within 3 %. It
       fails with the load cells tied to the cell's supply.
   * - 5
     - Unit tests ran the flow. tests/test_block.py ran ``make block`` when
       build/block was missing, and tests/test_block_logic.py simulated only
       the block's source.
     - medium
     - The block tests read the block that ``make block`` built and fail,
       naming ``make block``, when it is missing. The counter bench also runs
       on the netlist written from 6_final.odb.
     - tests/test_block.py and tests/test_block_logic.py, whose final-netlist
       cases fail on a netlist with an instance dropped or a port renamed.
   * - 7
     - A misspelt net was accepted. Every name that is not upper case was an
       inner net, so pass1p's gate written as ``s_n`` floated, and LVS could
       not see it because both views come from the description.
     - high
     - An inner net must join at least two device terminals, at least one of
       them a source or drain.
     - tests/cases/net_misspelt.py and net_gates_only.py are refused and
       net_drain_and_gate.py loads (tests/test_describe.py).
   * - 10
     - The transient step. A 10 ps ceiling sampled a fast edge a few times
       at most, so a light inverter's fall transition read 9.56 ps against
       8.1 ps with a 1 ps ceiling.
     - medium
     - Each deck's step ceiling is the least of 10 ps, half its fastest
       input ramp and a fifth of the fastest output transition it expects.
       The five lighter loads of each pin settle in a deck of their own, so
       that ``make liberty`` stays inside its 900 s on two cores.
     - test_fast_point_against_a_fine_step in tests/test_characterise.py
       runs the 10 ps, lightest-load point of bowl_ptm_1's S pin at the
       planned step and at 1 ps, within 2 %. It fails with the fixed 10 ps
       ceiling.

The bowl_ptm_1 bench
--------------------

benches/second_review_ptm.sp is a plain ngspice deck that shares no code with
the characteriser. It runs at tt, 1.80 V and 25 C on the netlist that
``signoff extract`` writes, with the kit's combined models taken through
``$PDK_ROOT``, in one ngspice process with one thread. S and S_N are
complementary straight ramps of 100 ps from rail to rail (60 ps from 20% to
80%) starting at 1 ns, and A0 = 0 and A1 = 1 are held. Y carries the A0 inputs
of four bowl_ptm_1 whose selects (S = 0, S_N = 1) keep that transmission gate
on. Their A1 is tied low and they have a supply of their own. The deck holds two copies
of the bench. In the first A1 is an ideal source. In the second A1 is driven
by an inverter with its input held low, built from its own two devices
(sky130_fd_pr__nfet_01v8 0.42/0.15 and sky130_fd_pr__pfet_01v8_hvt 0.63/0.15,
with the extracted output inverter's junction areas), and 2 fF sit on its net.
Charge and energy are integrated from 1 ns to 4 ns. A negative figure is
charge or energy that went back into the source.

.. list-table:: Run D, 2026-12-19
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - A1 ideal
     - A1 from an inverter
   * - S to Y delay, 50% to 50%
     - 169.4 ps
     - 218.2 ps
   * - Lowest A1 during the edge
     - 1.80 V, held
     - 1.479 V
   * - Charge into the A1 pin
     - 7.18 fC
     - 7.18 fC
   * - Charge from bowl_ptm_1's VPWR
     - -0.97 fC
     - -0.96 fC
   * - Energy from the A1 source, or from the inverter's supply
     - 12.93 fJ
     - 12.92 fJ
   * - Energy from bowl_ptm_1's VPWR
     - -1.75 fJ
     - -1.73 fJ
   * - Energy from S
     - 1.51 fJ
     - 1.47 fJ
   * - Energy from S_N
     - -3.63 fJ
     - -3.56 fJ
   * - Energy from the load cells' supply
     - 42.11 fJ
     - 42.12 fJ
   * - Energy from every source
     - 51.16 fJ
     - 51.23 fJ

The 0 V sources (A0 and the inverter's input) carry no energy. The 11.18 fJ
under case 3 is the ideal bench's sum over every source, less the load cells'
supply and the energy of S and S_N.

Findings of the second review of the landed work
------------------------------------------------

The second review read the router, placement, characterisation and study
code at commit c9db9a8. It re-simulated two study points with a deck of its
own (within 0.1 ps of doc/study.csv) and drew sixteen random layout faults
on the four logic cells, of which thirteen were caught and the other three
were harmless. The study's figures and the cells stood. The items below
were repaired afterwards, and the last two rows were found during those
repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - #
     - Finding and its failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Each dual-rail edge's energy was in Liberty twice. On an A edge of
       bowl_xor2dr_1 both X and X_N switch, and each carried the whole
       edge's internal energy, so a power tool that adds the groups of
       every output counted it twice. OpenSTA's report_power gave
       0.9272 uW against 0.4661 uW from ngspice on the same edges.
     - high
     - Each output that switches on an edge carries an equal share of its
       energy, and an output that switches alone carries all of it
       (bowl/characterise.py). The Liberty views were rebuilt.
     - tests/test_power.py runs report_power on one bowl_xor2dr_1 with A
       toggling and the FO4 load, against a plain ngspice deck of the same
       edges, within 10 %. It passes at 0.4636 uW and fails on the views of
       fe564d7. Three tests in tests/test_characterise.py check the split.
       signoff's arcs check passes both views, so the dual-rail energy arcs
       stay open in signoff/pending as a fault of the tool.
   * - 2
     - A one-column cell found no order. The order search kept a column
       order only when its first column sorted before its last, which one
       column never does, so an inverter with its order left open got "no
       order of its devices fits".
     - medium
     - Every column order is chained and scored.
     - tests/cases/open_inverter.py gets an order and draws at its 3 sites
       and is refused at 2 (tests/test_place.py).
   * - 3
     - Mirrored orders do not score the same. chain() shares diffusion
       greedily from the left, and 1736 of the 3240 orders of bowl_xor2dr_1
       that the search kept score differently from their mirrors.
     - medium
     - Both orders of a mirrored pair are chained and scored. Orders that
       score the same keep the order of itertools.permutations, so of a
       tied pair the one whose first column sorts first is routed first.
       With the rows' text as the tie-break instead, bowl_ptm_1's two tied
       mirrors each spent 100 rounds before its drawn order routed. No
       library cell's order changed.
     - test_mirrored_orders_are_both_candidates (an order of bowl_xor2dr_1
       and its mirror scoring (0, -2, 0, 48, 21) and (0, -1, 0, 52, 21)),
       test_equal_scores_keep_their_order and
       test_of_a_tied_mirror_the_first_permutation_leads in
       tests/test_place.py, and cells/NAME.rows through signoff's rebuilt
       check.
   * - 4
     - Option d's pick of the nearest width had no test. It took the least
       of a list inside the ngspice loop of bowl/study.py.
     - low
     - ``pick`` is a pure function of the candidates, the target and the
       floor. Of two equally near widths the narrower wins.
     - tests/test_study.py: candidates in both orders, an equal-distance
       tie, a floor width 1.9 % and 2.1 % off, and no candidates, which
       fails.
   * - 5
     - The study's table reader did not check its own sums. A row whose
       spread_ps was not slowest_ps less fastest_ps was read without
       complaint.
     - low
     - ``study.read`` refuses a row whose spread differs from the
       difference by more than 0.1 ps.
     - tests/cases/study_spread_off.csv is refused, with cases just inside
       and just past 0.1 ps in tests/test_study.py.
   * - 6
     - Option d's gap was a design limit, not a miss. Six points at L 0.17
       to 0.27 um were not drawn, and the reason given was wrong: two n
       fingers of those widths are under the models' 0.42 um above L
       0.18 um, and the n row holds 0.555 um.
     - medium
     - Below L 0.29 um the pass nfet is held at 0.555 um and the pfet takes
       the rest of the capacitance, in two fingers where it needs them. The
       order search stands a finger that has no partner in a column of its
       own, so the n and p rows may hold different finger counts, and pairs
       a transmission gate across a split column only where the channel
       holds its two gate contacts. The study widens a point past widths
       where no order fits.
     - ``make study`` at commit 5644e7f drew five of the six points (L 0.17
       to 0.21 um at 10 and 11 sites, 0.25 and 0.27 um at 8). L 0.23 um,
       with a 0.76 um pfet and a 0.595 um channel, did not route at 7 to 10
       sites and is a miss in doc/study.csv with the router's message.
       tests/cases/open_mux_two_p_fingers.py and open_mux_two_n_fingers.py
       test the search, and tests/test_study.py the finger choice.
   * - 7
     - The study's text did not match its table: option d's range ran
       across the gap, the load on the mux's inputs was said to stay put
       without a measurement, the spread at ss was said not to grow (20.7
       to 38.7 ps from L 0.33 to 0.39 um), the base inverter was said to
       be the narrowest drawable, a fast path was given the wrong edge, and
       a miss named the models where the order search refused.
     - low
     - doc/study.csv gains the capacitance of A0 and of S_N, option a gains
       a 0.36/0.54 um inverter, each miss names what refused it, and
       doc/study.rst was written again from the run. A0 falls from 5.65 to
       3.51 fF across option d, so the report's reason for that option holds
       for the select's gate only.
     - ``make study`` at commit 5644e7f. benches/study_base.sp measures
       the capacitances of S_N and A0 of the base, and
       tests/test_study_bench.py holds them within 2 % of doc/study.csv.
   * - 8
     - A figure with no run. doc/template.rst gave drawing times for the
       XOR and the AND with no command or commit.
     - low
     - The times were measured again, with the command and commit.
     - doc/template.rst, at commit 0d3d567.
   * - 9
     - A gate in a strip with an empty n row took the previous strip's p
       diffusion edge in ``place.lay``.
     - medium
     - Each gate stops at its own strip's diffusion.
     - test_gates_meet_their_own_strip in tests/test_place.py.
   * - 10
     - Orders that could never be drawn took routing slots. A split
       transmission-gate column needs 1.075 um between the rows for its two
       stacked gate contacts, and for the unequal finger shapes four of the
       six orders routed failed there, every time.
     - medium
     - Such a column is formed only where the channel holds both contacts.
     - tests/test_place.py places the contacts of a split column at
       1.075 um and refuses them at 1.070 um through layout.problem.

Findings of the third review of the landed work
-----------------------------------------------

The third review ran CI on a clean clone of commit 8f31b92, a random draw
of layout faults with a new seed, a power deck of its own and a read of
the landed code. CI was green, with the specification rows and the AND's
area goal open. The items below were repaired afterwards, and the last row
was found during those repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - #
     - Finding and its failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - bowl_tap_1 broke n/psd.7 across every shared rail. It drew psdm over
       its VGND band with its p+ tap from y = 0.27, and nsdm over its VPWR
       band with its n+ tap up to 2.17, while every other cell carries the
       opposite implant there. Across VGND a neighbour's nsdm came 0.08
       from the p+ tap, across VPWR a neighbour's psdm came 0.02 from the
       n+ tap, the tap's own implants came 0.045 from the diffusions of
       the cells across each rail, and the two implants overlapped over
       the band. The routed
       block of 8f31b92 had 18 such overlaps (3.15 um2), and signoff's drc,
       abutment and routed checks passed it, because the kit's KLayout
       deck checks nsdm over psdm only over diff and Magic rebuilds
       implants from its device types.
     - high
     - The tap carries nsdm over VGND and psdm over VPWR like every cell,
       with its taps 0.32 from the rail centres. Its p+ tap is one licon
       tall with licon.7 above and below, and its psdm ends nsd.1 below
       the other cells' psdm, so every cell's psdm edge moved from 1.185
       to 1.235 and a p finger is now at most 0.785. bowl/implants.py is
       our own deck for n/psd.7 and nsdm over psdm, and the kit decks' gap
       is a 'tool:' row in signoff/pending.
     - ``make implants``, a CI stage after ``make block``, on every cell
       pair across both rails (3520 placements, no finding) and on the
       routed block (no finding; 52 on the block of 8f31b92).
       tests/test_implants.py: 0.125 and 0.135 um for both kinds, corners
       at 0.127 and 0.141 um, an overlap, a touch, a missing, unreadable
       or empty GDS, the earlier tap built from shapes, and the random
       draw's surviving fault (a bowl_fill_1 whose nsdm reaches 0.32 below
       its edge over a mirrored tap). The [[fault]] fill_nsdm_past_the_band
       plants that fault in signoff's copy. tests/test_template.py reads
       the tap's diffusions and implants back.
   * - 2
     - Liberty's leakage left out what the held inputs supply. A data pin
       of a pass-transistor cell feeds diffusion, so a power tool, which
       adds each cell's own leakage, never saw that power. At ss with
       A0 = A1 = 1 and S = 0, bowl_ptm_1 gave 3.295 pW in Liberty against
       9.356 pW from every source, and bowl_xor2dr_1 12.43 against 19.79 pW
       with A = B = 1.
     - medium
     - leakage_power and cell_leakage_power are V times I over every
       source, the supply and each held input, at gmin 1e-15 S. The views
       were rebuilt by ``make liberty``, and signoff's arcs check, which
       sets three states of each cell beside every source, agrees with
       them.
     - tests/test_leakage.py: a plain ss deck of bowl_ptm_1 in that state
       against the ss view within 2 % (9.3555 against 9.3555 pW at commit
       e08632b; 3.2945 pW with the earlier views), and a view of the supply
       alone fails it. tests/test_characterise.py checks that the deck sums
       every source.
   * - 3
     - Option d at L 0.17 um was held by choice. doc/study.rst gave the
       models as the reason that two n fingers were refused below L
       0.29 um, but at L 0.17 um an nfet finger of 0.385 um is legal, and
       equal widths of 0.77 um hold the gate capacitance within 0.09 %.
       ``Plan(0.17, equal).fingers(0.77)`` demanded one finger each, so d2
       was drawn at 0.555/1.06 um with the nfet held.
     - low
     - An equal plan takes the fewest fingers that each row and the models
       allow, and the n and p counts may differ. d2 is drawn at 0.77/0.77
       um with two n fingers and one p, at 11 sites, and its spread at tt
       falls from 100 to 87 ps.
     - tests/test_study.py: equal widths at L 0.17 and 0.18 um, the held
       nfet at 0.185 and 0.19 um, and the choice of width in both orders.
       doc/study.csv comes from ``make study``, and doc/study.rst names the
       run.
   * - 4
     - The energy row's stand-in covered one cell, one edge and one corner.
       The row stands for both dual-rail cells on every pin at both
       corners, and tests/test_power.py simulated only the A edges of
       bowl_xor2dr_1 at tt.
     - low
     - A second case, the B edges of bowl_and2dr_1 at ss (A = 1, 53.13 ps,
       3.41 fF), runs through the same test. The row's reason now says
       that signoff sets one output's share beside the whole cell's
       energy, 0.46 to 0.50 of it on all eight dual-rail items, so it can
       judge the split neither way.
     - tests/test_power.py: OpenSTA's report_power gives 0.3645 uW against
       the deck's 0.3648 uW for the AND at ss (0.9991), and 0.4636 against
       0.4661 uW for the XOR at tt, at commit a2af3f1.
   * - 5
     - ``study.read`` took garbled status, sites and finger columns.
     - low
     - Each fails with the row and column named, and a miss that gives
       sites is refused.
     - tests/cases/study_status_unknown.csv, study_sites_*.csv,
       study_fingers_*.csv, study_inv_fingers.csv and study_miss_sites.csv
       in tests/test_study.py.
   * - 6
     - The first redraw of the tap ran its psdm up to y = 1.295 to meet its
       neighbours', which start at 1.185. The join leaves a psdm neck of
       0.11 at each cell side, and the kit's KLayout deck reported it as
       psdm.2 on all eight cells in drc and in the abutment array.
     - medium
     - The tap's psdm ends at 0.855, nsd.1 below the other cells' psdm,
       which now starts at 1.235.
     - signoff's drc and abutment checks.

The tuning loop, its proof and the specification rows
-----------------------------------------------------

These findings came from a review of the plan for the tuning loop, before
it was built. The loop (bowl/tune.py), its optimum proof (``make
check-tune``, bowl/proof.py) and the FO4 benches that signoff runs for the
specification rows (benches/fo4_ptm.sp, fo4_xor.sp and fo4_and.sp) are
built now, and doc/tune.rst describes them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - #
     - Finding and its failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The loop, the proof and signoff's benches would measure different
       circuits. The loop resizes bowl_ptm_1, which is also the FO4 load,
       and the study loaded each variant with the untuned cell. With the
       base under test and study a2's inverter in the loads, spread over
       mean at tt rose from 0.47 to 0.58 on a schematic deck. The drivers
       followed the output inverter's size, the AND's B and B_N reach
       sources but were to be ramped, and "over their mean" had two
       readings.
     - high
     - Every bowl_ptm_1 candidate is loaded by four copies of itself, and
       the XOR and the AND are tuned afterwards against the library's
       bowl_ptm_1, which the loop refuses unless its description holds the
       sizes that doc/tune.csv chose. Each row of doc/tune.csv names its
       load netlist. Every data pin, any input on a source or drain, is
       driven by a fixed 0.42/0.63 um inverter (nfet_01v8,
       pfet_01v8_hvt) with 2 fF on its net. The mean is over every edge.
     - tests/test_tune.py: three edges of 100, 200 and 600 ps give a mean
       of 300 ps (the midpoint would be 350), a later cell with no tuned
       load or with a description that differs from the chosen load is
       refused. tests/test_proof.py runs benches/fo4_ptm.sp, written apart
       from the loop, on the library's bowl_ptm_1 at tt and finds the
       fastest and slowest edges of doc/tune.csv by name within 2 ps, and
       ``make check-tune`` runs the three decks on 16 points at tt and ss.
   * - 10
     - With every candidate out of bounds, leakage would stop counting.
       The AND's smallest routed size is 12 sites (13.14 um2) against its
       10.01 um2 goal, and a rank on spread alone would take an svt
       pull-up that leaks about thirty times the row.
     - high
     - The rank counts the bounds missed first, then whether the leakage
       row is missed, then the spread.
     - tests/cases/tune_all_over_area.csv in tests/test_tune.py, where the
       faster svt candidate loses to the hvt one. Every AND candidate of
       doc/tune.csv misses the area goal, and the loop chose an hvt one
       that meets the leakage row (5.03 pW) over svt candidates that leak
       187 to 190 pW.
   * - 11
     - The proof's ranking test could either not fail or fail on noise,
       because neighbours 0.98 % apart may swap within the proof's 2 %
       agreement, and exact ties never occur.
     - high
     - Candidates within 2 % of the best greatest spread over mean in
       their tier are tied, and the tie goes to the lower leakage, then
       the smaller area, then grid order.
     - tests/test_tune.py on tests/cases/tune_tie_1_9.csv and
       tune_tie_2_1.csv, each in both row orders, and tests/test_proof.py
       on proof_decks_ahead_1_9.csv (passes) and proof_decks_ahead_2_1.csv
       (fails).
   * - 12
     - A neighbour that cannot be drawn would fail the proof on every
       landing. Inverter nfets from 0.56 to 0.71 um fit neither one finger
       nor two, and a pass L over 0.18 um is refused at W 0.36 um.
     - medium
     - The loop keeps every candidate that fails in doc/tune.csv with its
       stage, status and message, and never ranks it. The proof is to
       compare such a neighbour with its row.
     - tests/cases/tune_failed_better.csv in tests/test_tune.py: a
       failed candidate with better figures is never ranked. The proof
       lists a neighbour that fails as its row records and simulates the
       next point along that size, and fails on any other outcome
       (proof_table_unbuilt.csv and the proof_decks_unbuilt_*.csv cases in
       tests/test_proof.py).
   * - 13
     - The optimum proof could not fit its 5-minute bound.
     - high
     - The proof's bound is 15 minutes and signoff's comes down from 30
       to 15.
     - The Makefile's ``check`` target bounds the proof's stage and
       signoff's at 900 s each. The proof draws each point at the width
       that doc/tune.csv records, and runs each deck with one copy for the
       leakage; on two cores it took 8 minutes 49 seconds (doc/tune.rst).
       ``make tune`` runs outside CI, and doc/tune.rst gives its measured
       time.


The counter bench
-----------------

These findings came from the review of the plan for the counter (*Design review of the architecture*,
findings 14 to 18). The counter bench, its deck and circuits A and B are built now, and doc/counter.rst
describes them. Circuit C and the kit's counter are not built (counter:balance and counter:kit in
signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - #
     - Finding and its failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The counter's spread rows could not be met while COUT shared them.
       COUT has two stages by design and S and CO three, so one spread over
       all six rails holds the gap between the groups.
     - high
     - S and CO form one group and COUT another, each with its own figures
       and row.
     - bowl/counter.py's groups, and tests/test_counter.py on crossings of
       the two groups a stage apart. On circuit B at tt the S and CO group
       spans 570 to 1246 ps and COUT 531 to 945 ps (doc/counter.rst).
   * - 15
     - A flattened synthesis would merge the kit's two counters.
     - high
     - The kit's counter is to be synthesised on its own and instantiated
       twice, kept as a module.
     - Not built yet (counter:kit).
   * - 16
     - The counter bench would overrun signoff's budget at a 1 ps step.
     - medium
     - The deck steps at most 10 ps, checked once against a 1 ps run, and
       runs as a CI stage of its own with a bound.
     - The stage ``make counter-bench`` (bound 900 s), whose time .ci/run
       prints, and the 1 ps run recorded in doc/counter.rst.
   * - 17
     - The counter rows would judge a block that no signoff check covers,
       and a CIN_N tied to VPWR would pass with CIN held low.
     - medium
     - The counter bench is the routed block, flow/block, which signoff's
       routed check judges, and a second pass with CIN high checks the
       function.
     - signoff's routed check on bowl_counter; tests/test_counter.py, where
       a bench whose CO mux has CIN_N tied to VPWR fails the CIN-high pass,
       and tests/test_block_logic.py, where the same fault fails the
       Icarus CIN-high pass.
   * - 18
     - Glitches on outputs that keep their value were ignored.
     - medium
     - The fastest time is the earliest 50 % crossing of any rail of the
       group and the slowest the latest, glitches included, and the mean is
       their midpoint.
     - tests/test_counter.py on a rail that glitches late and one that
       glitches early, and on a measured wave with a glitch.
