Characterisation
================

Every logic cell gets a Liberty view at each corner of the specification,
written by bowl/characterise.py from the netlist that ``signoff extract``
writes out of the cell's own layout (build/extracted/NAME.spice). We
simulate that netlist, with its parasitic capacitance, in ngspice 45 on the
kit's combined models, because signoff's arcs check simulates the very same
netlist and any other extraction would differ from it by more than the 5 %
that the check allows. ``make liberty`` extracts the logic cells and
characterises them at tt and ss. It writes build/lib and, from the tt
library, the Verilog models with their delays in build/verilog. ``make
views`` copies both over lib/ and verilog/.

The decks read the corner's section of the kit's combined library without
its legacy discrete models (RF devices, vpp capacitors, SONOS and SRAM
cells), apart from the narrow special_nfet_01v8 and special_pfet_01v8_hvt
that Magic extracts in standard cells. No cell uses the others, and they
take about 11 s of the 11.2 s that ngspice needs to read the section. On an
ss timing deck of bowl_dly_1 the waves came out the same to the last digit
with and without them.

=======  =======  =====  ===========  ============================
Corner   Process  VDD    Temperature  Liberty
=======  =======  =====  ===========  ============================
tt       tt       1.80   25 C         lib/bowl__tt_025C_1v80.lib
ss       ss       1.60   100 C        lib/bowl__ss_100C_1v60.lib
=======  =======  =====  ===========  ============================

The corner names follow sky130_fd_sc_hd's own libraries, so that every
figure can be set beside the kit's at the same voltage and temperature.

Tables
------

Each arc has 7 by 7 tables of delay and output transition over input slew
and output load. The index values come from the kit's typical library
(sky130_fd_sc_hd__tt_025C_1v80): the slews of every sky130_fd_sc_hd cell
(10 ps to 1.5 ns) and the loads of the cell that the description names as
its equivalent (KIT, sky130_fd_sc_hd__mux2i_1 for bowl_ptm_1 and
sky130_fd_sc_hd__inv_1 for bowl_dly_1). We read only that tt file, so the
ss tables use the tt index values too rather than those of the kit's own
ss library. Inputs are straight ramps whose 20 to 80 % time is the index
slew. Delays are taken at 50 % and transitions from 20 % to 80 %, as in the
kit's libraries. A data pin (one on a source or drain) is a lumped
capacitance in the view, although its charge lies behind a transmission
gate and the arc measured from a ramp at the pin counts that charge again.
STA therefore gives arrivals through data pins late, which is pessimistic
for the latest arrival and optimistic for the earliest, the bound that the
next wave must clear, and the window of a wave pipeline must be taken from
ngspice.

The arcs come from the cell's function and its legal states. An input
makes an arc in every legal side state where flipping it flips an output,
and a complementary pair (S with S_N) is flipped together, one ramp rising
while the other falls, so S_N has no arc of its own. STA therefore times a
pair from its true rail alone, as if both rails switched at the same
instant. A complement rail that arrives later holds the output back beyond
the view's figure, and the logic that drives a complement rail is not timed
at all, so the rails of a pair must be matched by design and their skew
checked in ngspice. The tables hold the slowest side state at each grid
point, with that state's transition. A pin that moves the output both ways,
such as S of bowl_ptm_1, gets a positive and a negative timing group, as in
the kit's mux2i.

bowl_tie_1 has no input, so it has no arc, no table and no internal power.
Its Liberty gives the area, the leakage of its one state and the constant
functions of HI ("1") and LO ("0"), and its Verilog model assigns 1'b1 and
1'b0. The leakage is a few 1e-17 W either side of zero, because each output
sits at the rail of its own device's source and no junction of the cell is
biased, so the view may print a value a sliver below zero (the op's noise,
not a source of power).

The timing of one input pin of one cell at one corner takes two ngspice
runs. The first holds the five lighter loads of the grid and the second
the two heaviest. Each run holds a copy of the cell for every side state,
slew and load it covers, each copy on its own supply, so that the models
load once for many edges. The runs share a pool of workers, one per core,
each with its own folder under build/characterise and one ngspice thread,
and the longest runs start first. The decks select ngspice's KLU solver,
which gives the same waves as the default one and solves these wide decks
faster. An edge whose output does not leave its rail, or does not
settle within 10 % of the other rail before the next edge, stops the run
with an error instead of giving a number.

Each edge is given time to settle after the slowest ramp of its run ends.
That time is 15 ns at the heaviest load of the grid and scales down with
the heaviest load of the run, but never below 3 ns. The light-load runs
therefore last about a third as long as the heavy ones.

Transient step
--------------

ngspice's step control lets the step grow to whatever ceiling it is given,
even while an output is switching, so the ceiling decides how finely a
fast edge is sampled. Each run gets its own ceiling from its fastest edge:

=====================  ===================================================
Limit                  Value
=====================  ===================================================
input ramp             half the fastest ramp of the run, rail to rail
output transition      a fifth of the shortest 20 to 80 % transition
                       expected in the run
ceiling                the smaller of the two, and never over 10 ps
=====================  ===================================================

The expected transitions are those of the committed Liberty view at the
same corner (lib/), or the kit cell's tt tables for a cell that is not in
the view yet. A run whose fastest measured transition comes out more than
10 % shorter than expected is run again with the ceiling taken from the
measured transition. The pin charge runs use the same rule at their single
slew and load.

Because the ceilings follow the committed view, a rebuilt view depends a
little on the one before it. After the tuned sizes went in at commit
e255d98, two clean clones at different paths, with the same sources and
the same committed view, gave one Verilog delay of bowl_and2dr_1 as 0.2545
and 0.2546 ns. The
cause was the include line: the decks named the extracted netlist by its
absolute path, and ngspice's last digits moved with the text of that path.
Each deck now includes a copy of the netlist in its own folder by its bare
name, and two clones at different paths rebuild the same views to the last
digit (commit eeaeae9). The views were then rebuilt once more from
themselves, and a further rebuild moved the Liberty by about one part in
1e8 and no Verilog delay (commit 04b6f77's views against a rebuild of
them).

As an example, take bowl_ptm_1 at tt in the plan that commit e1020af makes.
The view expects 23.2 ps at its lightest load, so its light-load runs step
at 4.6 ps at most. Its heavy-load runs step at 8.3 ps, half of the 16.7 ps
ramp of the 10 ps slew.

The unit tests simulate the 10 ps slew and lightest load of bowl_ptm_1's S
pin at the planned ceiling and at 1 ps, and require delays and transitions
to agree within 2 %. With the ceiling held at the former fixed 10 ps, that
test fails (``python3 -m pytest tests/test_characterise.py -k fine_step`` at
commit e1020af with ``ceiling`` returning 10 ps). As S rises with A0 = 0
and A1 = 1, the fall transition of Y reads 23.8 ps against 22.6 ps at
1 ps, 5 % long.

Power and capacitance
---------------------

==================  ================================================================
Figure              Definition in Liberty
==================  ================================================================
internal energy     energy from VPWR over the input edge, less the CV2 of each output
                    load that rises on it, shared equally by the outputs that switch
                    on the edge, and the mean of the shares over the side states
pin capacitance     charge into the pin over the swing; the largest over the legal
                    states in which the pin moves
leakage             V times I over every source in each legal state, the supply and
                    each held input, at gmin 1e-15 S with the output open, and its
                    mean as cell_leakage_power
==================  ================================================================

Energy is taken from the supply alone. Leakage counts the held inputs too,
because a data pin of a pass-transistor cell feeds diffusion, so in some
states most of the cell's leakage comes in through its inputs. A power tool
adds up each cell's own leakage and never sees that power anywhere else.
At ss, with A0 = A1 = 1 and S = 0, bowl_ptm_1 draws 3.29 pW from VPWR and
9.36 pW from every source, and at tt the two agree within 2 %. This is the
definition of sleep leakage in bowl/figures.py (finding 7 of *Design
review*), there on a bench whose data pins come from Bowl output
inverters, at gmin 1e-18 S. The leakage runs lower gmin from ngspice's
1e-12 S, which alone would put about 2 pA across every reversed junction
at 1.8 V, and use 1e-15 S as signoff's arcs check does. That check sets
three states of each cell beside every source at 1e-15 S, and the views
agree with it.

A unit test (tests/test_leakage.py) runs a plain ngspice deck of
bowl_ptm_1 at ss in that state (tests/cases/ptm_leakage_ss.sp), on the
netlist from ``signoff extract``, and holds the ss view's leakage_power to
the deck's sum over every source within 2 %. It also requires the supply
alone to be well under that sum, so a view of the supply alone fails.
``python3 -m pytest -q -rP tests/test_leakage.py`` at commit e08632b
printed 9.3555 pW in the view, 9.3555 pW in the deck and 3.2945 pW from
the supply. The views before that commit held the supply alone and read
3.2945 pW.

A power tool adds up the internal power of every output that switches, so
each edge's energy must appear in Liberty once. On an A edge of
bowl_xor2dr_1 both X and X_N switch, and each of them carries half of the
edge's energy in its internal_power group of A (X's rise_power and X_N's
fall_power for an edge on which X rises). An output that switches alone on
an edge, as Y of a single-output cell always does, carries the whole edge.

A unit test (tests/test_power.py) checks the split through a power tool
in two cases. In each, OpenSTA's report_power on one cell, with one input
pair at 0.1 transitions a ns, the other pair held and 53.13 ps inputs
(the kit's third slew index), must agree within 10 % with a plain ngspice
deck of the same edges. The deck takes VPWR's energy less the rising
output's CV2 as the mean over the input's rise and fall. The first case
is A of bowl_xor2dr_1 at tt, with the FO4 load on X and X_N (18.75 fF,
four A0 pins of bowl_ptm_1 in the tt view). Its deck
(tests/cases/xor2dr_energy.sp) also takes the mean over B = 0 and B = 1,
4.661 fJ an edge. The second is B of bowl_and2dr_1 at ss with A held at
1, which moves both outputs on every edge, and 3.41 fF on X and X_N. That
load is the third load index of the AND's tables, so OpenSTA reads them
at a grid point. Its deck (tests/cases/and2dr_energy_ss.sp) gives
3.6485 fJ an edge, or 0.3648 uW at 1e8 edges a second, against 0.3645 uW
from OpenSTA (a ratio of 0.9991). That was ``python3 -m pytest -q -rP
tests/test_power.py`` at commit a2af3f1, which gave the XOR 0.4636 uW
against 0.4661 uW as before. The XOR figures below were printed by
``python3 -m pytest -q -rP tests/test_power.py -k against_the_deck`` at
commit e38a202, once with the committed views and once with the views of
fe564d7 copied into lib/.

============  =======================  =============================
Views         OpenSTA internal power   ngspice deck, 1e8 edges a s
============  =======================  =============================
fe564d7       0.9272 uW                0.4661 uW
5440f8a       0.4636 uW                0.4661 uW
============  =======================  =============================

Note that signoff's arcs check sets each output's rise plus fall energy
beside the supplies' whole energy over those edges, so it now reports about
half of ngspice for X and X_N of the dual-rail cells (3.993 fJ against
8.098 fJ for X of bowl_xor2dr_1 from B at tt) and still passes them. That
was ``signoff run signoff/bowl.toml --only arcs -j 2`` at commit 5440f8a.
It passed the views of fe564d7 too, which counted each edge twice (7.987 fJ
against 8.098 fJ), so that check can't tell the two apart. The dual-rail
energy arcs therefore stay open in signoff/pending as a fault of the tool,
and tests/test_power.py stands in for them.

A pin's charge is taken from its own source over each edge. The source
gives charge as the pin rises and takes it back as the pin falls, and a
charge of the other sign on either edge stops the run with an error.

Run time
--------

``make liberty`` for the four logic cells (bowl_ptm_1, bowl_dly_1,
bowl_xor2dr_1 and bowl_and2dr_1) at tt and ss took 713 s on two cores,
drawing included, inside the 900 s that the budget allows. That run was
``touch cells/*.py && taskset -c 0,1 make liberty`` at commit 08da74b, on a
machine shared with other work. CI prints the time of this stage on every
run.
