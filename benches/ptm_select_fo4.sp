* bowl_ptm_1 at the FO4 load, S rising with A0 = 0 and A1 = 1 driven: energy and S to Y delay
* Run from the repository root after `make library`:
*     ngspice -b benches/ptm_select_fo4.sp
* ngspice expands $PDK_ROOT in the .lib line. tt, 1.80 V, 25 C. S and S_N are complementary straight ramps of
* 88.55 ps from rail to rail (53.13 ps from 20 % to 80 %, the kit's third slew index), starting at 1 ns.
* A0 and A1 are each driven by an inverter of the Bowl output inverter's sizes with 2 fF on its net.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/bowl_ptm_1.spice
.temp 25

* supplies: the cell, each driver and the load have their own
vpwr   vpwr 0 1.8
vdrva0 vdrva0 0 1.8
vdrva1 vdrva1 0 1.8
vload  vload 0 1.8

* drivers, junction areas as Magic extracts the output inverter; A0's input is held high, A1's low
vina0  ina0 0 1.8
xa0n   a0 ina0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
xa0p   a0 ina0 vdrva0 vdrva0 sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
ca0    a0 0 2f
vina1  ina1 0 0
xa1n   a1 ina1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
xa1p   a1 ina1 vdrva1 vdrva1 sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
ca1    a1 0 2f

vs     s 0 pwl(0 0 1n 0 1.0885548n 1.8)
vsn    sn 0 pwl(0 1.8 1n 1.8 1.0885548n 0)

xdut   a0 a1 s sn y vpwr 0 vpwr 0 bowl_ptm_1

* load on Y: A0 of four bowl_ptm_1 with S = 0 and S_N = 1, A1 low
xl1    y 0 0 vload yl1 vload 0 vload 0 bowl_ptm_1
xl2    y 0 0 vload yl2 vload 0 vload 0 bowl_ptm_1
xl3    y 0 0 vload yl3 vload 0 vload 0 bowl_ptm_1
xl4    y 0 0 vload yl4 vload 0 vload 0 bowl_ptm_1

.control
set num_threads=1
tran 1p 5.2n 0 1p

* S to Y at 50 %
meas tran delay trig v(s) val=0.9 rise=1 targ v(y) val=0.9 fall=1

* energy over 1 ns to 5.1 ns from every source but the load's supply and the ramps on S and S_N;
* Y falls, so no load charge is taken off
let p_vpwr = -v(vpwr)*i(vpwr)
let p_drv = -v(vdrva0)*i(vdrva0) - v(vdrva1)*i(vdrva1)
let p_held = -v(ina0)*i(vina0) - v(ina1)*i(vina1)
meas tran e_vpwr integ p_vpwr from=1n to=5.1n
meas tran e_drv integ p_drv from=1n to=5.1n
meas tran e_held integ p_held from=1n to=5.1n
let energy = e_vpwr + e_drv + e_held
print energy
quit
.endc

.end
