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
and output load. The index values are the kit's own: the slews of every
sky130_fd_sc_hd cell (10 ps to 1.5 ns) and the loads of the cell that the
description names as its equivalent (KIT, sky130_fd_sc_hd__mux2i_1 for
bowl_ptm_1 and sky130_fd_sc_hd__inv_1 for bowl_dly_1). Inputs are straight
ramps whose 20 to 80 % time is the index slew, delays are taken at 50 % and
transitions from 20 % to 80 %, as in the kit's libraries.

The arcs come from the cell's function and its legal states. An input
makes an arc in every legal side state where flipping it flips an output,
and a complementary pair (S with S_N) is flipped together, one ramp rising
while the other falls, so S_N has no arc of its own. The tables hold the
slowest side state at each grid point, with that state's transition. A pin
that moves the output both ways, such as S of bowl_ptm_1, gets a positive
and a negative timing group, as in the kit's mux2i.

One ngspice run covers one input pin of one cell at one corner. It holds a
copy of the cell for every side state and grid point, each on its own
supply, so that the models load once for 49 or 98 edges. The runs share a
pool of workers, one per core, each with its own folder under
build/characterise and one ngspice thread. An edge whose output does not
leave its rail, or does not settle within 10 % of the other rail before the
next edge, stops the run with an error instead of giving a number.

Power and capacitance
---------------------

==================  ================================================================
Figure              Definition in Liberty
==================  ================================================================
internal energy     energy from VPWR over the input edge, less the CV2 of each output
                    load that rises on it, the mean over the side states; a dual-rail
                    cell's two outputs both carry the whole edge's energy
pin capacitance     charge into the pin over the swing; the largest over the legal
                    states in which the pin moves
leakage             the supplies' power in each legal state at gmin 1e-15 S, and
                    its mean as cell_leakage_power
==================  ================================================================

Liberty keeps to the supplies for energy and leakage, as signoff's arcs
check compares them. The leakage runs lower gmin from ngspice's 1e-12 S,
which alone would put about 2 pA across every reversed junction at 1.8 V. A data pin of a transmission-gate cell can charge the
output's node itself, so the supplies see less than the cell really costs.
The figures that we set beside the kit's (doc/cells.csv, ``make figures``)
count every source instead, held inputs included, and drive every data pin
from a Bowl output inverter, following the review of the plan in
doc/design_review.rst.

Run time
--------

``make liberty`` for bowl_ptm_1 and bowl_dly_1 at tt and ss took 4 min 32 s
on two cores (``taskset -c 0,1 make liberty``, 2026-12-19), inside the
15 minutes that the budget allows. CI prints the time of this stage on
every run.
