* bowl_ptm_1, the study's base at tt: every FO4 edge and the capacitances of S, S_N and A0, simulated apart from
* bowl.figures and bowl.study
* Run from the repository root after `python3 -m bowl.study --base`, which draws the base point and extracts it:
*     ngspice -b benches/study_base.sp
* ngspice expands $PDK_ROOT in the .lib line. tt, 1.80 V, 25 C.
* FO4 copies: every ramp is straight, 88.55 ps from rail to rail (53.13 ps from 20 % to 80 %), leaves at 0.2 ns
* and comes back at 4.2886 ns, so each copy's pin rises first and then falls. A0 and A1 are driven by inverters
* of the Bowl output inverter's sizes with 2 fF on their nets, and the ramp is at the inverter's input. S and
* S_N are ideal ramps.
* Capacitance copies: S rises from 0 to 1.8 V in a straight ramp of 100 ps from 0.2 ns while S_N falls in the
* opposite ramp. A0 and A1 are held by ideal sources and Y is open. They run on the extracted netlist and on
* the schematic's devices, copied below from the base point's (the test compares the two). S_N is
* measured the same way on the extracted netlist, rising while S falls. A0 rises in the same ramp alone, with
* S, S_N and A1 held in each of their four legal states.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/study/bowl_ptm_1_base/extracted/bowl_ptm_1_base.spice
.temp 25
.option gmin=1e-18

* the schematic, devices only
.subckt bowl_ptm_1_schematic A0 A1 S S_N Y VPWR VGND VPB VNB
Xpass0n m S_N A0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xpass0p m S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xpass1n m S A1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xpass1p m S_N A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xinvn Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinvp Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ends bowl_ptm_1_schematic

* held levels
vhigh high 0 1.8

* copy 1: A0 switching, A1 = 0, S = 0, S_N = 1
vdd1     pwr1 0 1.8
vin1_a0  in1_a0 0 pwl(0 1.8 0.2n 1.8 0.2885548n 0 4.2885548n 0 4.3771096n 1.8)
vdrv1_a0 drv1_a0 0 1.8
x1_a0n   a0_1 in1_a0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
x1_a0p   a0_1 in1_a0 drv1_a0 drv1_a0 sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
c1_a0    a0_1 0 2f
vdrv1_a1 drv1_a1 0 1.8
x1_a1n   a1_1 high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
x1_a1p   a1_1 high drv1_a1 drv1_a1 sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
c1_a1    a1_1 0 2f
xdut1    a0_1 a1_1 0 high y1 pwr1 0 pwr1 0 bowl_ptm_1_base

* copy 2: A0 switching, A1 = 1, S = 0, S_N = 1
vdd2     pwr2 0 1.8
vin2_a0  in2_a0 0 pwl(0 1.8 0.2n 1.8 0.2885548n 0 4.2885548n 0 4.3771096n 1.8)
vdrv2_a0 drv2_a0 0 1.8
x2_a0n   a0_2 in2_a0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
x2_a0p   a0_2 in2_a0 drv2_a0 drv2_a0 sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
c2_a0    a0_2 0 2f
vdrv2_a1 drv2_a1 0 1.8
x2_a1n   a1_2 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
x2_a1p   a1_2 0 drv2_a1 drv2_a1 sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
c2_a1    a1_2 0 2f
xdut2    a0_2 a1_2 0 high y2 pwr2 0 pwr2 0 bowl_ptm_1_base

* copy 3: A1 switching, A0 = 0, S = 1, S_N = 0
vdd3     pwr3 0 1.8
vdrv3_a0 drv3_a0 0 1.8
x3_a0n   a0_3 high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
x3_a0p   a0_3 high drv3_a0 drv3_a0 sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
c3_a0    a0_3 0 2f
vin3_a1  in3_a1 0 pwl(0 1.8 0.2n 1.8 0.2885548n 0 4.2885548n 0 4.3771096n 1.8)
vdrv3_a1 drv3_a1 0 1.8
x3_a1n   a1_3 in3_a1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
x3_a1p   a1_3 in3_a1 drv3_a1 drv3_a1 sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
c3_a1    a1_3 0 2f
xdut3    a0_3 a1_3 high 0 y3 pwr3 0 pwr3 0 bowl_ptm_1_base

* copy 4: A1 switching, A0 = 1, S = 1, S_N = 0
vdd4     pwr4 0 1.8
vdrv4_a0 drv4_a0 0 1.8
x4_a0n   a0_4 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
x4_a0p   a0_4 0 drv4_a0 drv4_a0 sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
c4_a0    a0_4 0 2f
vin4_a1  in4_a1 0 pwl(0 1.8 0.2n 1.8 0.2885548n 0 4.2885548n 0 4.3771096n 1.8)
vdrv4_a1 drv4_a1 0 1.8
x4_a1n   a1_4 in4_a1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
x4_a1p   a1_4 in4_a1 drv4_a1 drv4_a1 sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
c4_a1    a1_4 0 2f
xdut4    a0_4 a1_4 high 0 y4 pwr4 0 pwr4 0 bowl_ptm_1_base

* copy 5: S switching, A0 = 0, A1 = 1
vdd5     pwr5 0 1.8
vdrv5_a0 drv5_a0 0 1.8
x5_a0n   a0_5 high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
x5_a0p   a0_5 high drv5_a0 drv5_a0 sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
c5_a0    a0_5 0 2f
vdrv5_a1 drv5_a1 0 1.8
x5_a1n   a1_5 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
x5_a1p   a1_5 0 drv5_a1 drv5_a1 sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
c5_a1    a1_5 0 2f
vs5      s5 0 pwl(0 0 0.2n 0 0.2885548n 1.8 4.2885548n 1.8 4.3771096n 0)
vsn5     sn5 0 pwl(0 1.8 0.2n 1.8 0.2885548n 0 4.2885548n 0 4.3771096n 1.8)
xdut5    a0_5 a1_5 s5 sn5 y5 pwr5 0 pwr5 0 bowl_ptm_1_base

* copy 6: S switching, A0 = 1, A1 = 0
vdd6     pwr6 0 1.8
vdrv6_a0 drv6_a0 0 1.8
x6_a0n   a0_6 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
x6_a0p   a0_6 0 drv6_a0 drv6_a0 sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
c6_a0    a0_6 0 2f
vdrv6_a1 drv6_a1 0 1.8
x6_a1n   a1_6 high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
x6_a1p   a1_6 high drv6_a1 drv6_a1 sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
c6_a1    a1_6 0 2f
vs6      s6 0 pwl(0 0 0.2n 0 0.2885548n 1.8 4.2885548n 1.8 4.3771096n 0)
vsn6     sn6 0 pwl(0 1.8 0.2n 1.8 0.2885548n 0 4.2885548n 0 4.3771096n 1.8)
xdut6    a0_6 a1_6 s6 sn6 y6 pwr6 0 pwr6 0 bowl_ptm_1_base

* loads: each Y through a 0 V source into A0 of four bowl_ptm_1 with A1 = 0, S = 0 and S_N = 1,
* on a supply of their own
vload1 ld1 0 1.8
vy1    y1 l1 0
xl1_1  l1 0 0 ld1 lo1_1 ld1 0 ld1 0 bowl_ptm_1_base
xl1_2  l1 0 0 ld1 lo1_2 ld1 0 ld1 0 bowl_ptm_1_base
xl1_3  l1 0 0 ld1 lo1_3 ld1 0 ld1 0 bowl_ptm_1_base
xl1_4  l1 0 0 ld1 lo1_4 ld1 0 ld1 0 bowl_ptm_1_base

vload2 ld2 0 1.8
vy2    y2 l2 0
xl2_1  l2 0 0 ld2 lo2_1 ld2 0 ld2 0 bowl_ptm_1_base
xl2_2  l2 0 0 ld2 lo2_2 ld2 0 ld2 0 bowl_ptm_1_base
xl2_3  l2 0 0 ld2 lo2_3 ld2 0 ld2 0 bowl_ptm_1_base
xl2_4  l2 0 0 ld2 lo2_4 ld2 0 ld2 0 bowl_ptm_1_base

vload3 ld3 0 1.8
vy3    y3 l3 0
xl3_1  l3 0 0 ld3 lo3_1 ld3 0 ld3 0 bowl_ptm_1_base
xl3_2  l3 0 0 ld3 lo3_2 ld3 0 ld3 0 bowl_ptm_1_base
xl3_3  l3 0 0 ld3 lo3_3 ld3 0 ld3 0 bowl_ptm_1_base
xl3_4  l3 0 0 ld3 lo3_4 ld3 0 ld3 0 bowl_ptm_1_base

vload4 ld4 0 1.8
vy4    y4 l4 0
xl4_1  l4 0 0 ld4 lo4_1 ld4 0 ld4 0 bowl_ptm_1_base
xl4_2  l4 0 0 ld4 lo4_2 ld4 0 ld4 0 bowl_ptm_1_base
xl4_3  l4 0 0 ld4 lo4_3 ld4 0 ld4 0 bowl_ptm_1_base
xl4_4  l4 0 0 ld4 lo4_4 ld4 0 ld4 0 bowl_ptm_1_base

vload5 ld5 0 1.8
vy5    y5 l5 0
xl5_1  l5 0 0 ld5 lo5_1 ld5 0 ld5 0 bowl_ptm_1_base
xl5_2  l5 0 0 ld5 lo5_2 ld5 0 ld5 0 bowl_ptm_1_base
xl5_3  l5 0 0 ld5 lo5_3 ld5 0 ld5 0 bowl_ptm_1_base
xl5_4  l5 0 0 ld5 lo5_4 ld5 0 ld5 0 bowl_ptm_1_base

vload6 ld6 0 1.8
vy6    y6 l6 0
xl6_1  l6 0 0 ld6 lo6_1 ld6 0 ld6 0 bowl_ptm_1_base
xl6_2  l6 0 0 ld6 lo6_2 ld6 0 ld6 0 bowl_ptm_1_base
xl6_3  l6 0 0 ld6 lo6_3 ld6 0 ld6 0 bowl_ptm_1_base
xl6_4  l6 0 0 ld6 lo6_4 ld6 0 ld6 0 bowl_ptm_1_base

* capacitance of S on the extracted netlist
* A0 = 0, A1 = 0
vdd00  pwr00 0 1.8
vs00   s00 0 pwl(0 0 0.2n 0 0.3n 1.8)
vsn00  sn00 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xdut00 0 0 s00 sn00 y00 pwr00 0 pwr00 0 bowl_ptm_1_base

* A0 = 0, A1 = 1
vdd01  pwr01 0 1.8
vs01   s01 0 pwl(0 0 0.2n 0 0.3n 1.8)
vsn01  sn01 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xdut01 0 high s01 sn01 y01 pwr01 0 pwr01 0 bowl_ptm_1_base

* A0 = 1, A1 = 0
vdd10  pwr10 0 1.8
vs10   s10 0 pwl(0 0 0.2n 0 0.3n 1.8)
vsn10  sn10 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xdut10 high 0 s10 sn10 y10 pwr10 0 pwr10 0 bowl_ptm_1_base

* A0 = 1, A1 = 1
vdd11  pwr11 0 1.8
vs11   s11 0 pwl(0 0 0.2n 0 0.3n 1.8)
vsn11  sn11 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xdut11 high high s11 sn11 y11 pwr11 0 pwr11 0 bowl_ptm_1_base

* capacitance of S_N on the extracted netlist, S_N rising and S falling
* A0 = 0, A1 = 0
vddn00  pwrn00 0 1.8
vnsn00  nsn00 0 pwl(0 0 0.2n 0 0.3n 1.8)
vns00   ns00 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xnut00  0 0 ns00 nsn00 yn00 pwrn00 0 pwrn00 0 bowl_ptm_1_base

* A0 = 0, A1 = 1
vddn01  pwrn01 0 1.8
vnsn01  nsn01 0 pwl(0 0 0.2n 0 0.3n 1.8)
vns01   ns01 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xnut01  0 high ns01 nsn01 yn01 pwrn01 0 pwrn01 0 bowl_ptm_1_base

* A0 = 1, A1 = 0
vddn10  pwrn10 0 1.8
vnsn10  nsn10 0 pwl(0 0 0.2n 0 0.3n 1.8)
vns10   ns10 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xnut10  high 0 ns10 nsn10 yn10 pwrn10 0 pwrn10 0 bowl_ptm_1_base

* A0 = 1, A1 = 1
vddn11  pwrn11 0 1.8
vnsn11  nsn11 0 pwl(0 0 0.2n 0 0.3n 1.8)
vns11   ns11 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xnut11  high high ns11 nsn11 yn11 pwrn11 0 pwrn11 0 bowl_ptm_1_base

* capacitance of A0 on the extracted netlist, A0 rising
* S = 0, S_N = 1, A1 = 0
vdda00  pwra00 0 1.8
va00    aa00 0 pwl(0 0 0.2n 0 0.3n 1.8)
xaut00  aa00 0 0 high ya00 pwra00 0 pwra00 0 bowl_ptm_1_base

* S = 0, S_N = 1, A1 = 1
vdda01  pwra01 0 1.8
va01    aa01 0 pwl(0 0 0.2n 0 0.3n 1.8)
xaut01  aa01 high 0 high ya01 pwra01 0 pwra01 0 bowl_ptm_1_base

* S = 1, S_N = 0, A1 = 0
vdda10  pwra10 0 1.8
va10    aa10 0 pwl(0 0 0.2n 0 0.3n 1.8)
xaut10  aa10 0 high 0 ya10 pwra10 0 pwra10 0 bowl_ptm_1_base

* S = 1, S_N = 0, A1 = 1
vdda11  pwra11 0 1.8
va11    aa11 0 pwl(0 0 0.2n 0 0.3n 1.8)
xaut11  aa11 high high 0 ya11 pwra11 0 pwra11 0 bowl_ptm_1_base

* capacitance of S on the schematic
* A0 = 0, A1 = 0
vgdd00  gpwr00 0 1.8
vg00   gs00 0 pwl(0 0 0.2n 0 0.3n 1.8)
vgn00  gsn00 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xgate00 0 0 gs00 gsn00 gy00 gpwr00 0 gpwr00 0 bowl_ptm_1_schematic

* A0 = 0, A1 = 1
vgdd01  gpwr01 0 1.8
vg01   gs01 0 pwl(0 0 0.2n 0 0.3n 1.8)
vgn01  gsn01 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xgate01 0 high gs01 gsn01 gy01 gpwr01 0 gpwr01 0 bowl_ptm_1_schematic

* A0 = 1, A1 = 0
vgdd10  gpwr10 0 1.8
vg10   gs10 0 pwl(0 0 0.2n 0 0.3n 1.8)
vgn10  gsn10 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xgate10 high 0 gs10 gsn10 gy10 gpwr10 0 gpwr10 0 bowl_ptm_1_schematic

* A0 = 1, A1 = 1
vgdd11  gpwr11 0 1.8
vg11   gs11 0 pwl(0 0 0.2n 0 0.3n 1.8)
vgn11  gsn11 0 pwl(0 1.8 0.2n 1.8 0.3n 0)
xgate11 high high gs11 gsn11 gy11 gpwr11 0 gpwr11 0 bowl_ptm_1_schematic

.tran 1p 8.3771096n 0 5p

* pin to Y at 50 %
* Every pin and every Y settles to its rails outside the edges, so 0.9 V is the middle of each swing. Y falls on
* a pin's rise except in copy 6, where S rising selects A1 = 0.
.meas tran a0_rise_a1lo trig v(a0_1) val=0.9 rise=1 targ v(y1) val=0.9 fall=1
.meas tran a0_fall_a1lo trig v(a0_1) val=0.9 fall=1 targ v(y1) val=0.9 rise=1
.meas tran a0_rise_a1hi trig v(a0_2) val=0.9 rise=1 targ v(y2) val=0.9 fall=1
.meas tran a0_fall_a1hi trig v(a0_2) val=0.9 fall=1 targ v(y2) val=0.9 rise=1
.meas tran a1_rise_a0lo trig v(a1_3) val=0.9 rise=1 targ v(y3) val=0.9 fall=1
.meas tran a1_fall_a0lo trig v(a1_3) val=0.9 fall=1 targ v(y3) val=0.9 rise=1
.meas tran a1_rise_a0hi trig v(a1_4) val=0.9 rise=1 targ v(y4) val=0.9 fall=1
.meas tran a1_fall_a0hi trig v(a1_4) val=0.9 fall=1 targ v(y4) val=0.9 rise=1
.meas tran s_rise_a0lo trig v(s5) val=0.9 rise=1 targ v(y5) val=0.9 fall=1
.meas tran s_fall_a0lo trig v(s5) val=0.9 fall=1 targ v(y5) val=0.9 rise=1
.meas tran s_rise_a0hi trig v(s6) val=0.9 rise=1 targ v(y6) val=0.9 rise=1
.meas tran s_fall_a0hi trig v(s6) val=0.9 fall=1 targ v(y6) val=0.9 fall=1

* least and greatest of the twelve
.meas tran fastest_a0 param='min(min(a0_rise_a1lo, a0_fall_a1lo), min(a0_rise_a1hi, a0_fall_a1hi))'
.meas tran fastest_a1 param='min(min(a1_rise_a0lo, a1_fall_a0lo), min(a1_rise_a0hi, a1_fall_a0hi))'
.meas tran fastest_s param='min(min(s_rise_a0lo, s_fall_a0lo), min(s_rise_a0hi, s_fall_a0hi))'
.meas tran fastest param='min(min(fastest_a0, fastest_a1), fastest_s)'
.meas tran slowest_a0 param='max(max(a0_rise_a1lo, a0_fall_a1lo), max(a0_rise_a1hi, a0_fall_a1hi))'
.meas tran slowest_a1 param='max(max(a1_rise_a0lo, a1_fall_a0lo), max(a1_rise_a0hi, a1_fall_a0hi))'
.meas tran slowest_s param='max(max(s_rise_a0lo, s_fall_a0lo), max(s_rise_a0hi, s_fall_a0hi))'
.meas tran slowest param='max(max(slowest_a0, slowest_a1), slowest_s)'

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

* the same for S_N and A0
.meas tran n_q00 integ i(vnsn00) from=0.2n to=2.2n
.meas tran n_q01 integ i(vnsn01) from=0.2n to=2.2n
.meas tran n_q10 integ i(vnsn10) from=0.2n to=2.2n
.meas tran n_q11 integ i(vnsn11) from=0.2n to=2.2n
.meas tran n00 param='-n_q00 / 1.8'
.meas tran n01 param='-n_q01 / 1.8'
.meas tran n10 param='-n_q10 / 1.8'
.meas tran n11 param='-n_q11 / 1.8'
.meas tran sn_cap param='(n00 + n01 + n10 + n11) / 4'

.meas tran a_q00 integ i(va00) from=0.2n to=2.2n
.meas tran a_q01 integ i(va01) from=0.2n to=2.2n
.meas tran a_q10 integ i(va10) from=0.2n to=2.2n
.meas tran a_q11 integ i(va11) from=0.2n to=2.2n
.meas tran a00 param='-a_q00 / 1.8'
.meas tran a01 param='-a_q01 / 1.8'
.meas tran a10 param='-a_q10 / 1.8'
.meas tran a11 param='-a_q11 / 1.8'
.meas tran a0_cap param='(a00 + a01 + a10 + a11) / 4'

* S on the schematic
.meas tran g_q00 integ i(vg00) from=0.2n to=2.2n
.meas tran g_q01 integ i(vg01) from=0.2n to=2.2n
.meas tran g_q10 integ i(vg10) from=0.2n to=2.2n
.meas tran g_q11 integ i(vg11) from=0.2n to=2.2n
.meas tran g00 param='-g_q00 / 1.8'
.meas tran g01 param='-g_q01 / 1.8'
.meas tran g10 param='-g_q10 / 1.8'
.meas tran g11 param='-g_q11 / 1.8'
.meas tran s_gate param='(g00 + g01 + g10 + g11) / 4'

.control
set num_threads=1
run
quit
.endc

.end
