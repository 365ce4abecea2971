# Bowl

Bowl is a dual-rail pass-transistor standard-cell library for wave-pipelined arithmetic on SKY130,
together with the Python flow that sizes, draws, extracts and characterises it. Every cell is
generated from a short description in `cells/`: the same description gives the schematic, the
layout (our own device strips and in-cell router, written with gdstk), the LEF abstract and the
Verilog model. Liberty at the tt and ss corners comes from ngspice runs on the netlists that
`signoff extract` writes from the layouts.

## Set-up and use

On a fresh machine of the project's kind, two commands do everything:

```
make library      # draw and characterise every cell, and write its views into build/
make check        # the library, the routed block, unit tests, the tuning proof and sign-off
```

`make check` needs `gdstk` and `pytest` from PyPI (`python3 -m pip install gdstk pytest`), which
`.ci/run` installs before it calls `make check`. After a change to a cell or to the generator,
`make views` copies the views just built over the committed ones in `lef/`, `cells/`, `lib/` and
`verilog/`, among them `cells/NAME.rows`, the device order that the generator chose for a cell that
leaves it open; sign-off's `rebuilt` check fails until they agree. The characteriser sets each deck's time step
from the output transitions of the committed Liberty, so after a change that moves them,
`rm build/stamp/liberty && make views` is run once more, and the views that CI rebuilds then agree
with the committed ones to the last printed digit of the Verilog delays. `make picture` renders
bowl_ptm_1 from its GDS for `doc/template.rst`, and `make figures` writes `doc/cells.csv`, each
cell's figures beside its sky130_fd_sc_hd equivalent. `make block` places and routes the counter bench
in `flow/block` with OpenROAD-flow-scripts on our own platform (`flow/platform`, assembled into
`build/platform/bowl` by `make platform`) and extracts it. Sign-off's `routed` check judges its GDS.
`make implants` runs our own implant deck (`bowl/implants.py`, n/psd.7 and nsdm over psdm, which
the kit's decks miss beside a tap) on every cell placed against every other and on the routed
block; `make check` runs it after the block.

`make study` runs the fine-tuning study of `doc/study.rst` outside CI. It redraws bowl_ptm_1 at
every size of four sweeps, signs off each variant for drc and lvs, extracts it and simulates it at
tt and ss, writing `doc/study.csv` and one plot per option into `build/doc`. It needs `matplotlib`
from PyPI as well. The runs in `doc/study.rst` took 13 minutes on six cores and 19 minutes on three.

`make tune` runs the tuning loop of `doc/tune.rst` outside CI. Each logic cell's description gives
a grid of sizes (`GRID`) and the count of its points that the loop tries (`CANDIDATES`). Every
candidate is redrawn in `build/tune`, signed off for drc and lvs, extracted and simulated at tt and
ss on the FO4 bench, and the loop ranks them and writes every candidate to `doc/tune.csv`. The chosen
sizes are then committed in the description and `make views` rebuilds the views. bowl_ptm_1 is the FO4 load of
every cell, so it is tuned first (`make tune TUNE=bowl_ptm_1`), and the loop refuses to tune the
others until the library's bowl_ptm_1 has the sizes that it chose. On eight cores the runs in
`doc/tune.rst` took 10.5 minutes for bowl_ptm_1's 48 candidates, 34 for bowl_xor2dr_1's 48 and 18
for bowl_and2dr_1's 16. `make tune-beside` sets the tuned cells beside their first sizes and the
kit's cells in `doc/tune_beside.csv`.

`make check-tune`, a stage of `make check`, proves the loop's choice by re-simulation. For each tuned
cell it redraws the chosen point, its grid neighbours (one step in one size, both ways) and any
candidate that the ranking tied with it in `build/check_tune`, extracts each with `signoff extract`,
runs it at tt and ss on the cell's plain FO4 deck (`benches/fo4_ptm.sp`, `fo4_xor.sp`, `fo4_and.sp`,
which share no code with the loop), and sets the figures against `doc/tune.csv`. It fails when they
differ by more than 2 % or 2 ps, or when a re-simulated candidate ranks ahead of the chosen point by
more than 2 %. The same decks are sign-off's benches for the specification's spread and leakage
rows.

## Sign-off

The project needs the machine's `signoff` command. `make check` ends with
`signoff run signoff/bowl.toml`, whose last line is the verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`,
which CI prints after every run. The specification's part of the configuration,
`signoff/bowl.limits.toml`, is locked and never edited here.

## Cells

| Cell | Function | Sites |
|---|---|---|
| bowl_ptm_1 | Y = !(S ? A1 : A0), with S and S_N a complementary pair | 8 |
| bowl_xor2dr_1 | X = A ^ B, X_N = !(A ^ B), with A, A_N and B, B_N complementary pairs | 14 |
| bowl_and2dr_1 | X = A & B, X_N = !(A & B), with A, A_N and B, B_N complementary pairs | 15 |
| bowl_dly_1 | Y = !A through a transmission gate held on | 6 |
| bowl_inv_1 | Y = !A | 3 |
| bowl_inv_2 | Y = !A, in two fingers that share diffusion | 4 |
| bowl_inv_4 | Y = !A, in four fingers that share diffusion | 6 |
| bowl_buf_1 | X = A, two inverters | 5 |
| bowl_buf_2 | X = A, its output inverter in two fingers | 6 |
| bowl_tie_1 | HI = 1 and LO = 0, each through a device's channel | 4 |
| bowl_tap_1 | ties the n-well to VPWR and the substrate to VGND | 1 |
| bowl_fill_1, _2, _4 | wells, implants and rails | 1, 2, 4 |

The Verilog models read the true rail of each pair (S, A and B) alone, so a gate-level simulation
can't catch a complement rail wired to the wrong net.

The row template (2.38 um rows on the 0.46 um `bowl_site`) is described in `doc/template.rst`,
the Liberty views in `doc/characterisation.rst`, and the design review of the plan in
`doc/design_review.rst`.

## Counter bench

The routed block, `bowl_counter` in `flow/block`, is both the bench for the (4,2) counter and the block
that sign-off's `routed` check judges. The counter under test (circuit B) is the balanced one, with
t1 = A ^ B, t2 = C ^ D and t = t1 ^ t2 in bowl_xor2dr_1 and the two muxes in bowl_ptm_1 pairs:

| Output | Function | Stages from A B C D |
|---|---|---|
| COUT | t1 ? C : A | 2 |
| S | t ^ CIN | 3 |
| CO | t ? CIN : D | 3 |

bowl_dly_1 pairs hold the muxes' data rails back, so every path from A, B, C and D is as long as the
table says, and CIN enters the third stage undelayed. Each input rail comes from a bowl_inv_1 on the
port of the complement rail, as the deck drives the pairs. A second copy of circuit B loads the
first, taking A = S, B = CO and CIN = COUT, with its C and D held low by a bowl_tie_1. One of every
other row cell sits in a chain on the tie's high output, so that the block uses every row cell.
The chain ends at SPARE, which is 0.

| Port | Direction | Use |
|---|---|---|
| A, A_N, B, B_N, C, C_N, D, D_N | input | the counter's input pairs |
| CIN, CIN_N | input | the first copy's carry in |
| S, S_N, CO, CO_N, COUT, COUT_N | output | the first copy, which also drives the second |
| S2, S2_N, CO2, CO2_N, COUT2, COUT2_N | output | the second copy, which the deck loads with 4 fF a rail |
| SPARE | output | the end of the spare chain |

The core is 84 sites by 12 rows in a 47.84 um by 38.08 um die. `flow/extract.tcl` reads the routed
GDS into Magic, flattens it with the block's own labels alone, because Magic would join the cells'
like-named pin labels into one net, and extracts it with the wiring's capacitance and no resistance. The result,
`build/block/extracted/bowl_counter.spice`, is one subcircuit with the ports above and then VPWR and
VGND, which also carry the wells and the substrate through the taps.

`make counter-bench`, a stage of `make check`, runs the counter deck (`bowl/counter.py`) on that netlist
at tt and ss and prints the figures that the specification's counter rows read. `make counter` routes,
extracts and runs two more benches outside CI, into `build/counter_a` and `build/counter_b`, and
writes `doc/counter.csv` and the superimposed waveforms of `doc/counter.rst` into `build/doc`. Circuit A
(`flow/counter_a`) is the same counter with no bowl_dly_1, so COUT and CO take their data straight from
their inputs, and its load is a second copy of circuit A. Circuit B (`flow/counter_b`) is the block's
own netlist. Both keep the block's die, input inverters and spare cells.

## Layout of the repository

| Path | Contents |
|---|---|
| bowl/ | the generator: tech, template, devices, placement, router, layout, LEF, schematic, Verilog, characterisation, figures, the fine-tuning study, the tuning loop and its proof |
| cells/ | cell descriptions and the schematics generated from them |
| lef/, lib/, verilog/ | committed views, equal to the rebuilt ones |
| benches/ | ngspice benches, among them the FO4 decks that sign-off runs for the specification's rows |
| flow/ | the OpenROAD platform of our cells, the counter bench, circuits A and B, and the extraction script |
| signoff/ | bowl.toml, the locked bowl.limits.toml and the open items |
| tests/ | unit tests, with tests/cases/ for inputs we write, tests/fixtures/ for files from elsewhere and tests/faults/ for planted faults |
| doc/ | template, characterisation, cell figures, the fine-tuning study, the tuning loop, the counter and design review |
