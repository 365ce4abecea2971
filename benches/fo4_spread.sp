* bowl_dly_1 at the FO4 load: slowest and fastest edge, simulated apart from bowl.figures
* Run from the repository root after `signoff extract signoff/bowl.toml bowl_dly_1 bowl_ptm_1`:
*     ngspice -b benches/fo4_spread.sp
* ngspice expands $PDK_ROOT in the .lib line. tt, 1.80 V, 25 C. A is driven by an inverter of the Bowl output
* inverter's sizes with 2 fF on its net. The inverter's input falls at 1 ns and rises at 6 ns, each a straight
* ramp of 88.55 ps from rail to rail (53.13 ps from 20 % to 80 %), so A rises first and then falls.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/bowl_dly_1.spice
.include build/extracted/bowl_ptm_1.spice
.temp 25

* supplies: the cell, the driver and the load each have their own
vpwr  vpwr 0 1.8
vdrv  vdrv 0 1.8
vload vload 0 1.8

* driver on A, junction areas as Magic extracts the output inverter
vin   in 0 pwl(0 1.8 1n 1.8 1.08855n 0 6n 0 6.08855n 1.8)
xdrvn a in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
xdrvp a in vdrv vdrv sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
ca    a 0 2f

xdut  a y vpwr 0 vpwr 0 bowl_dly_1

* load on Y: A0 of four bowl_ptm_1 with S=0 and S_N=1, A1 low
xl1   y 0 0 vload yl1 vload 0 vload 0 bowl_ptm_1
xl2   y 0 0 vload yl2 vload 0 vload 0 bowl_ptm_1
xl3   y 0 0 vload yl3 vload 0 vload 0 bowl_ptm_1
xl4   y 0 0 vload yl4 vload 0 vload 0 bowl_ptm_1

.tran 1p 11n 0 1p

* A to Y at 50 %; A rising gives Y falling
.meas tran a_rise trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran a_fall trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran slowest param='max(a_rise, a_fall)'
.meas tran fastest param='min(a_rise, a_fall)'
.meas tran spread param='slowest - fastest'
.meas tran mean param='(a_rise + a_fall) / 2'

.control
set num_threads=1
run
quit
.endc

.end
