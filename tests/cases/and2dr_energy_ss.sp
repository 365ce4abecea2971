* bowl_and2dr_1 at ss: internal energy of every B edge at A = 1, apart from bowl.characterise
* Run in a folder that holds models.spice (the kit's ss models as bowl.spice.models writes them) and
* bowl_and2dr_1.spice (from `signoff extract`):  ngspice -b and2dr_energy_ss.sp
* ss, 1.60 V, 100 C. B rises in a straight ramp of 88.5548 ps from rail to rail (53.1329 ps from 20 % to
* 80 %, the kit's third slew index) from 0.2 ns and falls the same way from 4.2 ns, while B_N moves the
* other way. A is held at 1 and A_N at 0, so X follows B and X_N moves against it on every edge.
* Each output drives an ideal 3.40849 fF, the third load index of the AND's tables in
* lib/bowl__ss_100C_1v60.lib (0.0034084900 pF, the grid of sky130_fd_sc_hd__and2_1 in the kit), so OpenSTA
* reads the energy at a grid point of the tables with nothing interpolated.

.include models.spice
.include bowl_and2dr_1.spice
.temp 100
.param load=3.40849f

* held levels
vhigh high 0 1.6
vdd   pwr 0 1.6

* B rises and falls, X rises and falls with it, X_N the other way
vb    b 0 pwl(0 0 0.2n 0 0.2885548n 1.6 4.2n 1.6 4.2885548n 0)
vbn   bn 0 pwl(0 1.6 0.2n 1.6 0.2885548n 0 4.2n 0 4.2885548n 1.6)
cx    x 0 {load}
cxn   xn 0 {load}
xdut  high 0 b bn x xn pwr 0 pwr 0 bowl_and2dr_1

.tran 1p 8.2n 0 2p

* both outputs at their rails where each edge's window starts and ends
.meas tran x_start find v(x) at=0.2n
.meas tran xn_start find v(xn) at=0.2n
.meas tran x_middle find v(x) at=4.2n
.meas tran xn_middle find v(xn) at=4.2n
.meas tran x_end find v(x) at=8.2n
.meas tran xn_end find v(xn) at=8.2n

* energy from VPWR over each edge, less the CV2 of the one output that rises on it
* ngspice takes a source's current as flowing into its positive node, so the charge it delivers is the negative
* of the integral.
.meas tran q_rise integ i(vdd) from=0.2n to=4.2n
.meas tran q_fall integ i(vdd) from=4.2n to=8.2n
.meas tran e_rise param='-1.6 * q_rise - load * 1.6 * 1.6'
.meas tran e_fall param='-1.6 * q_fall - load * 1.6 * 1.6'
.meas tran e_edge param='(e_rise + e_fall) / 2'

.control
set num_threads=1
run
quit
.endc

.end
