* bowl_xor2dr_1 at tt: internal energy of every A edge at the FO4 load, apart from bowl.characterise
* Run in a folder that holds models.spice (the kit's tt models as bowl.spice.models writes them) and
* bowl_xor2dr_1.spice (from `signoff extract`):  ngspice -b xor2dr_energy.sp
* tt, 1.80 V, 25 C. A rises in a straight ramp of 88.5548 ps from rail to rail (53.1329 ps from 20 % to
* 80 %, the kit's third slew index) from 0.2 ns and falls the same way from 4.2 ns, while A_N moves the
* other way. B and B_N are held, B = 0 in copy 1 and B = 1 in copy 2.
* Each output drives an ideal 28.11992 fF, four times the capacitance of A0 of bowl_ptm_1 in
* lib/bowl__tt_025C_1v80.lib (0.0070299811 pF), as Liberty's tables are characterised with ideal loads.

.include models.spice
.include bowl_xor2dr_1.spice
.temp 25
.param load=28.11992f

* held levels
vhigh high 0 1.8

* copy 1: B = 0, so X rises and X_N falls as A rises
vdd1  pwr1 0 1.8
va1   a1 0 pwl(0 0 0.2n 0 0.2885548n 1.8 4.2n 1.8 4.2885548n 0)
van1  an1 0 pwl(0 1.8 0.2n 1.8 0.2885548n 0 4.2n 0 4.2885548n 1.8)
cx1   x1 0 {load}
cxn1  xn1 0 {load}
xdut1 a1 an1 0 high x1 xn1 pwr1 0 pwr1 0 bowl_xor2dr_1

* copy 2: B = 1, so X falls and X_N rises as A rises
vdd2  pwr2 0 1.8
va2   a2 0 pwl(0 0 0.2n 0 0.2885548n 1.8 4.2n 1.8 4.2885548n 0)
van2  an2 0 pwl(0 1.8 0.2n 1.8 0.2885548n 0 4.2n 0 4.2885548n 1.8)
cx2   x2 0 {load}
cxn2  xn2 0 {load}
xdut2 a2 an2 high 0 x2 xn2 pwr2 0 pwr2 0 bowl_xor2dr_1

.tran 1p 8.2n 0 2p

* every output at its rail where each edge's window starts and ends
.meas tran x1_start find v(x1) at=0.2n
.meas tran xn1_start find v(xn1) at=0.2n
.meas tran x1_middle find v(x1) at=4.2n
.meas tran xn1_middle find v(xn1) at=4.2n
.meas tran x1_end find v(x1) at=8.2n
.meas tran xn1_end find v(xn1) at=8.2n
.meas tran x2_start find v(x2) at=0.2n
.meas tran xn2_start find v(xn2) at=0.2n
.meas tran x2_middle find v(x2) at=4.2n
.meas tran xn2_middle find v(xn2) at=4.2n
.meas tran x2_end find v(x2) at=8.2n
.meas tran xn2_end find v(xn2) at=8.2n

* energy from VPWR over each edge, less the CV2 of the one output that rises on it
* ngspice takes a source's current as flowing into its positive node, so the charge it delivers is the negative
* of the integral.
.meas tran q_rise1 integ i(vdd1) from=0.2n to=4.2n
.meas tran q_fall1 integ i(vdd1) from=4.2n to=8.2n
.meas tran q_rise2 integ i(vdd2) from=0.2n to=4.2n
.meas tran q_fall2 integ i(vdd2) from=4.2n to=8.2n
.meas tran e_rise1 param='-1.8 * q_rise1 - load * 1.8 * 1.8'
.meas tran e_fall1 param='-1.8 * q_fall1 - load * 1.8 * 1.8'
.meas tran e_rise2 param='-1.8 * q_rise2 - load * 1.8 * 1.8'
.meas tran e_fall2 param='-1.8 * q_fall2 - load * 1.8 * 1.8'
.meas tran e_edge param='(e_rise1 + e_fall1 + e_rise2 + e_fall2) / 4'

.control
set num_threads=1
run
quit
.endc

.end
