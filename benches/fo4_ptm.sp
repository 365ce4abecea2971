* bowl_ptm_1 on the FO4 bench: delay spread over mean and sleep leakage (signoff bench fo4_ptm)
*
* Written from the definitions of the tuning loop in the architecture and the header of doc/cells.csv; it
* shares no code with bowl.figures or bowl.tune. signoff supplies the models, the temperature, the supply
* {vdd} and the extracted cells.
*
* Delay: A0 and A1 sit on the pass devices' sources, so each is driven by an inverter of 0.42/0.63 um
* (nfet_01v8, pfet_01v8_hvt) with 2 fF on its net, and the ramp is at that inverter's input. S and S_N are
* ramped straight. Every ramp takes 88.55 ps from rail to rail (53.13 ps from 20 % to 80 %, the kit's third
* slew index). Y drives A0 of four bowl_ptm_1 with S = 0, S_N = 1 and A1 = 0, on a supply of their own. A delay
* runs from 50 % of the switching pin's swing to 50 % of Y's. One event every 6 ns, long enough for the pass
* devices' node to settle at ss, so that each edge starts from its side state's steady state; the twelve
* measured edges are every arc, both edges, in every side state where Y follows the pin:
*   A0 with S = 0 and A1 at 0 and at 1, A1 with S = 1 and A0 at 1 and at 0, S (S_N its complement) with
*   A0 != A1 in both orders. Events 3, 8, 11 and 14 only set up the next side state.
* spread_over_mean: the slowest less the fastest delay over the mean of all twelve.
*
* Leakage: one more copy, its output open, on a supply of its own, each input held by an ideal source. It is
* set to each of the eight legal states in turn (S_N = !S, A0 and A1 free), each an operating point with gmin
* 1e-18 S, before the transient. sleep_leakage_pw is V times I summed over that supply and the four held
* inputs, the mean over the states.

.option gmin=1e-18
.param p=6n r=88.55p

* supplies: the cell and its drivers, the load
vpwr   vpwr 0 {vdd}
vload  vload 0 {vdd}

* the drivers of A0 and A1; their inputs carry the complement of the pin
*   A0 rises at events 1, 4, 8 and falls at 2, 5, 14
*   A1 rises at events 3, 12, 15 and falls at 8, 13, 16
va0in  a0in 0 pwl(0 {vdd} {1*p} {vdd} {1*p+r} 0 {2*p} 0 {2*p+r} {vdd} {4*p} {vdd} {4*p+r} 0 {5*p} 0
+                 {5*p+r} {vdd} {8*p} {vdd} {8*p+r} 0 {14*p} 0 {14*p+r} {vdd})
va1in  a1in 0 pwl(0 {vdd} {3*p} {vdd} {3*p+r} 0 {8*p} 0 {8*p+r} {vdd} {12*p} {vdd} {12*p+r} 0 {13*p} 0
+                 {13*p+r} {vdd} {15*p} {vdd} {15*p+r} 0 {16*p} 0 {16*p+r} {vdd})
xa0n   a0 a0in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
xa0p   a0 a0in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
ca0    a0 0 2f
xa1n   a1 a1in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
xa1p   a1 a1in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
ca1    a1 0 2f

* S rises at events 6, 9, 11 and falls at 7, 10
vs     s 0 pwl(0 0 {6*p} 0 {6*p+r} {vdd} {7*p} {vdd} {7*p+r} 0 {9*p} 0 {9*p+r} {vdd} {10*p} {vdd} {10*p+r} 0
+                 {11*p} 0 {11*p+r} {vdd})
vsn    sn 0 pwl(0 {vdd} {6*p} {vdd} {6*p+r} 0 {7*p} 0 {7*p+r} {vdd} {9*p} {vdd} {9*p+r} 0 {10*p} 0 {10*p+r} {vdd}
+                 {11*p} {vdd} {11*p+r} 0)

xdut   a0 a1 s sn y vpwr 0 vpwr 0 bowl_ptm_1

* the FO4 load
xl1    y 0 0 vload yl1 vload 0 vload 0 bowl_ptm_1
xl2    y 0 0 vload yl2 vload 0 vload 0 bowl_ptm_1
xl3    y 0 0 vload yl3 vload 0 vload 0 bowl_ptm_1
xl4    y 0 0 vload yl4 vload 0 vload 0 bowl_ptm_1

* leakage: one copy, set to each legal state in turn
vleak  vleak 0 {vdd}
vka0   ka0 0 0
vka1   ka1 0 0
vks    ks 0 0
vksn   ksn 0 {vdd}
xleak  ka0 ka1 ks ksn kq vleak 0 vleak 0 bowl_ptm_1

.control
set num_threads=1
* the states by S A0 A1, one operating point each: op1 to op8
op
let p = -(v(vleak)*i(vleak) + v(ka0)*i(vka0) + v(ka1)*i(vka1) + v(ks)*i(vks) + v(ksn)*i(vksn))
let high = v(vleak)
set high = "$&high"
alter vka1 dc = $high
op
let p = -(v(vleak)*i(vleak) + v(ka0)*i(vka0) + v(ka1)*i(vka1) + v(ks)*i(vks) + v(ksn)*i(vksn))
alter vka0 dc = $high
alter vka1 dc = 0
op
let p = -(v(vleak)*i(vleak) + v(ka0)*i(vka0) + v(ka1)*i(vka1) + v(ks)*i(vks) + v(ksn)*i(vksn))
alter vka1 dc = $high
op
let p = -(v(vleak)*i(vleak) + v(ka0)*i(vka0) + v(ka1)*i(vka1) + v(ks)*i(vks) + v(ksn)*i(vksn))
alter vks dc = $high
alter vksn dc = 0
alter vka0 dc = 0
alter vka1 dc = 0
op
let p = -(v(vleak)*i(vleak) + v(ka0)*i(vka0) + v(ka1)*i(vka1) + v(ks)*i(vks) + v(ksn)*i(vksn))
alter vka1 dc = $high
op
let p = -(v(vleak)*i(vleak) + v(ka0)*i(vka0) + v(ka1)*i(vka1) + v(ks)*i(vks) + v(ksn)*i(vksn))
alter vka0 dc = $high
alter vka1 dc = 0
op
let p = -(v(vleak)*i(vleak) + v(ka0)*i(vka0) + v(ka1)*i(vka1) + v(ks)*i(vks) + v(ksn)*i(vksn))
alter vka1 dc = $high
op
let p = -(v(vleak)*i(vleak) + v(ka0)*i(vka0) + v(ka1)*i(vka1) + v(ks)*i(vks) + v(ksn)*i(vksn))
let sleep_leakage_pw = (op1.p + op2.p + op3.p + op4.p + op5.p + op6.p + op7.p + op8.p) / 8 * 1e12
print sleep_leakage_pw

* the held copy goes back to its first state for the transient
alter vks dc = 0
alter vksn dc = $high
alter vka0 dc = 0
alter vka1 dc = 0
tran 1p 102n 0 5p
let half = v(vpwr)[0] / 2
meas tran d1  trig v(a0) val=$&half rise=1 td=6n targ v(y) val=$&half fall=1 td=6n
meas tran d2  trig v(a0) val=$&half fall=1 td=12n targ v(y) val=$&half rise=1 td=12n
meas tran d4  trig v(a0) val=$&half rise=1 td=24n targ v(y) val=$&half fall=1 td=24n
meas tran d5  trig v(a0) val=$&half fall=1 td=30n targ v(y) val=$&half rise=1 td=30n
meas tran d6  trig v(s)  val=$&half rise=1 td=36n targ v(y) val=$&half fall=1 td=36n
meas tran d7  trig v(s)  val=$&half fall=1 td=42n targ v(y) val=$&half rise=1 td=42n
meas tran d9  trig v(s)  val=$&half rise=1 td=54n targ v(y) val=$&half rise=1 td=54n
meas tran d10 trig v(s)  val=$&half fall=1 td=60n targ v(y) val=$&half fall=1 td=60n
meas tran d12 trig v(a1) val=$&half rise=1 td=72n targ v(y) val=$&half fall=1 td=72n
meas tran d13 trig v(a1) val=$&half fall=1 td=78n targ v(y) val=$&half rise=1 td=78n
meas tran d15 trig v(a1) val=$&half rise=1 td=90n targ v(y) val=$&half fall=1 td=90n
meas tran d16 trig v(a1) val=$&half fall=1 td=96n targ v(y) val=$&half rise=1 td=96n

* each edge in ps, named as doc/tune.csv names it
let ps1 = d1*1e12
let ps2 = d2*1e12
let ps4 = d4*1e12
let ps5 = d5*1e12
let ps6 = d6*1e12
let ps7 = d7*1e12
let ps9 = d9*1e12
let ps10 = d10*1e12
let ps12 = d12*1e12
let ps13 = d13*1e12
let ps15 = d15*1e12
let ps16 = d16*1e12
echo "edge A0 rise to Y fall (A1=0 S=0 S_N=1): $&ps1 ps"
echo "edge A0 fall to Y rise (A1=0 S=0 S_N=1): $&ps2 ps"
echo "edge A0 rise to Y fall (A1=1 S=0 S_N=1): $&ps4 ps"
echo "edge A0 fall to Y rise (A1=1 S=0 S_N=1): $&ps5 ps"
echo "edge S rise to Y fall (A0=0 A1=1): $&ps6 ps"
echo "edge S fall to Y rise (A0=0 A1=1): $&ps7 ps"
echo "edge S rise to Y rise (A0=1 A1=0): $&ps9 ps"
echo "edge S fall to Y fall (A0=1 A1=0): $&ps10 ps"
echo "edge A1 rise to Y fall (A0=1 S=1 S_N=0): $&ps12 ps"
echo "edge A1 fall to Y rise (A0=1 S=1 S_N=0): $&ps13 ps"
echo "edge A1 rise to Y fall (A0=0 S=1 S_N=0): $&ps15 ps"
echo "edge A1 fall to Y rise (A0=0 S=1 S_N=0): $&ps16 ps"

compose delays values $&ps1 $&ps2 $&ps4 $&ps5 $&ps6 $&ps7 $&ps9 $&ps10 $&ps12 $&ps13 $&ps15 $&ps16
let fastest_ps = vecmin(delays)
let slowest_ps = vecmax(delays)
let mean_ps = mean(delays)
let spread_over_mean = (slowest_ps - fastest_ps) / mean_ps
print fastest_ps slowest_ps mean_ps spread_over_mean
.endc

.end
