* bowl_ptm_1 gate capacitance of S on its schematic, devices only, simulated apart from bowl.study
* Run from the repository root:
*     ngspice -b benches/study_base_gate.sp
* ngspice expands $PDK_ROOT in the .lib line. tt, 1.80 V, 25 C. S rises from 0 to 1.8 V in a straight ramp of
* 100 ps from 0.2 ns while S_N falls in the opposite ramp. A0 and A1 are held by ideal sources and Y is open.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bowl_ptm_1.spice
.temp 25
.option gmin=1e-18

* held levels
vhigh high 0 1.8

* A0 = 0, A1 = 0
vdd00  pwr00 0 1.8
vs00   s00 0 pwl(0 0 0.2n 0 0.3n 1.8)
vsn00  sn00 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xdut00 0 0 s00 sn00 y00 pwr00 0 pwr00 0 bowl_ptm_1

* A0 = 0, A1 = 1
vdd01  pwr01 0 1.8
vs01   s01 0 pwl(0 0 0.2n 0 0.3n 1.8)
vsn01  sn01 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xdut01 0 high s01 sn01 y01 pwr01 0 pwr01 0 bowl_ptm_1

* A0 = 1, A1 = 0
vdd10  pwr10 0 1.8
vs10   s10 0 pwl(0 0 0.2n 0 0.3n 1.8)
vsn10  sn10 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xdut10 high 0 s10 sn10 y10 pwr10 0 pwr10 0 bowl_ptm_1

* A0 = 1, A1 = 1
vdd11  pwr11 0 1.8
vs11   s11 0 pwl(0 0 0.2n 0 0.3n 1.8)
vsn11  sn11 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xdut11 high high s11 sn11 y11 pwr11 0 pwr11 0 bowl_ptm_1

.tran 1p 2.2n 0 1p

* charge out of each S source over 0.2 ns to 2.2 ns, over the swing
* ngspice takes a source's current as flowing into its positive node, so the charge it delivers is the negative
* of the integral.
.meas tran q00 integ i(vs00) from=0.2n to=2.2n
.meas tran q01 integ i(vs01) from=0.2n to=2.2n
.meas tran q10 integ i(vs10) from=0.2n to=2.2n
.meas tran q11 integ i(vs11) from=0.2n to=2.2n
.meas tran c00 param='-q00 / 1.8'
.meas tran c01 param='-q01 / 1.8'
.meas tran c10 param='-q10 / 1.8'
.meas tran c11 param='-q11 / 1.8'
.meas tran s_cap param='(c00 + c01 + c10 + c11) / 4'

.control
set num_threads=1
run
quit
.endc

.end
