* bowl_ptm_1, S rising with A0=0 and A1=1 held: A1 ideal against A1 from a Bowl inverter
* Run from the repository root after `signoff extract signoff/bowl.toml bowl_ptm_1`:
*     ngspice -b benches/second_review_ptm.sp
* ngspice expands $PDK_ROOT in the .lib line. tt, 1.80 V, 25 C. S and S_N are complementary
* straight ramps of 100 ps from 0 % to 100 % (60 ps from 20 % to 80 %), starting at 1 ns.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/bowl_ptm_1.spice
.temp 25
.option noinit

* bench i: A1 held by an ideal source
vdd_i   vpwr_i 0 1.8
vload_i vload_i 0 1.8
va0_i   a0_i 0 0
va1_i   a1_i 0 1.8
vs_i    s_i 0 pwl(0 0 1n 0 1.1n 1.8)
vsn_i   sn_i 0 pwl(0 1.8 1n 1.8 1.1n 0)
xdut_i  a0_i a1_i s_i sn_i y_i vpwr_i 0 vpwr_i 0 bowl_ptm_1
* load on Y: A0 of four bowl_ptm_1 with S=0 and S_N=1, on a supply of their own
xli1    y_i 0 0 vload_i li1 vload_i 0 vload_i 0 bowl_ptm_1
xli2    y_i 0 0 vload_i li2 vload_i 0 vload_i 0 bowl_ptm_1
xli3    y_i 0 0 vload_i li3 vload_i 0 vload_i 0 bowl_ptm_1
xli4    y_i 0 0 vload_i li4 vload_i 0 vload_i 0 bowl_ptm_1

* bench d: A1 from an inverter sized as bowl_ptm_1's own, input held low, 2 fF on its net
* Junction areas are the extracted output inverter's.
vdd_d   vpwr_d 0 1.8
vload_d vload_d 0 1.8
vdrv_d  vdrv_d 0 1.8
vin_d   in_d 0 0
va0_d   a0_d 0 0
vs_d    s_d 0 pwl(0 0 1n 0 1.1n 1.8)
vsn_d   sn_d 0 pwl(0 1.8 1n 1.8 1.1n 0)
xdrvn   net_d in_d 0 0 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
xdrvp   net_d in_d vdrv_d vdrv_d sky130_fd_pr__pfet_01v8_hvt ad=0.1764 pd=1.82 as=0.1764 ps=1.82 w=0.63 l=0.15
cnet_d  net_d 0 2f
vpin_d  net_d a1_d 0
xdut_d  a0_d a1_d s_d sn_d y_d vpwr_d 0 vpwr_d 0 bowl_ptm_1
* same load
xld1    y_d 0 0 vload_d ld1 vload_d 0 vload_d 0 bowl_ptm_1
xld2    y_d 0 0 vload_d ld2 vload_d 0 vload_d 0 bowl_ptm_1
xld3    y_d 0 0 vload_d ld3 vload_d 0 vload_d 0 bowl_ptm_1
xld4    y_d 0 0 vload_d ld4 vload_d 0 vload_d 0 bowl_ptm_1

.control
set num_threads=1
tran 1p 4n 0 1p

* S to Y, 50 %
meas tran delay_i trig v(s_i) val=0.9 rise=1 targ v(y_i) val=0.9 fall=1
meas tran delay_d trig v(s_d) val=0.9 rise=1 targ v(y_d) val=0.9 fall=1
meas tran a1_lowest_d min v(a1_d) from=1n to=4n

* charge drawn over the edge, 1 ns to 4 ns; a negative figure is charge taken back
let from_a1_i = -i(va1_i)
let from_vpwr_i = -i(vdd_i)
let into_pin_d = i(vpin_d)
let from_drv_d = -i(vdrv_d)
let from_vpwr_d = -i(vdd_d)
meas tran q_a1_i integ from_a1_i from=1n to=4n
meas tran q_vpwr_i integ from_vpwr_i from=1n to=4n
meas tran q_pin_d integ into_pin_d from=1n to=4n
meas tran q_drv_d integ from_drv_d from=1n to=4n
meas tran q_vpwr_d integ from_vpwr_d from=1n to=4n

* energy of every source, V times I; the 0 V sources carry none
let p_vpwr_i = -v(vpwr_i)*i(vdd_i)
let p_load_i = -v(vload_i)*i(vload_i)
let p_a1_i = -v(a1_i)*i(va1_i)
let p_s_i = -v(s_i)*i(vs_i)
let p_sn_i = -v(sn_i)*i(vsn_i)
let p_all_i = p_vpwr_i + p_load_i + p_a1_i + p_s_i + p_sn_i
let p_vpwr_d = -v(vpwr_d)*i(vdd_d)
let p_load_d = -v(vload_d)*i(vload_d)
let p_drv_d = -v(vdrv_d)*i(vdrv_d)
let p_s_d = -v(s_d)*i(vs_d)
let p_sn_d = -v(sn_d)*i(vsn_d)
let p_all_d = p_vpwr_d + p_load_d + p_drv_d + p_s_d + p_sn_d
meas tran e_vpwr_i integ p_vpwr_i from=1n to=4n
meas tran e_load_i integ p_load_i from=1n to=4n
meas tran e_a1_i integ p_a1_i from=1n to=4n
meas tran e_s_i integ p_s_i from=1n to=4n
meas tran e_sn_i integ p_sn_i from=1n to=4n
meas tran e_all_i integ p_all_i from=1n to=4n
meas tran e_vpwr_d integ p_vpwr_d from=1n to=4n
meas tran e_load_d integ p_load_d from=1n to=4n
meas tran e_drv_d integ p_drv_d from=1n to=4n
meas tran e_s_d integ p_s_d from=1n to=4n
meas tran e_sn_d integ p_sn_d from=1n to=4n
meas tran e_all_d integ p_all_d from=1n to=4n
quit
.endc

.end
