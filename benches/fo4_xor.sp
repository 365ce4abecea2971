* bowl_xor2dr_1 on the FO4 bench: delay spread over mean and sleep leakage (signoff bench fo4_xor)
*
* Written from the definitions of the tuning loop in the architecture and the header of doc/cells.csv; it
* shares no code with bowl.figures or bowl.tune. signoff supplies the models, the temperature, the supply
* {vdd} and the extracted cells.
*
* Delay: A and A_N sit on the pass devices' sources, so each is driven by an inverter of 0.42/0.63 um
* (nfet_01v8, pfet_01v8_hvt) with 2 fF on its net, and the ramp is at that inverter's input. B and B_N are
* ramped straight. A pair switches together. Every ramp takes 88.55 ps from rail to rail (53.13 ps from 20 % to
* 80 %, the kit's third slew index). X and X_N each drive A0 of four bowl_ptm_1 with S = 0, S_N = 1 and A1 = 0,
* on a supply of their own. A delay runs from 50 % of the switching pin's swing (A or B, not its complement) to
* 50 % of the output's. One event every 6 ns, long enough for the pass devices' nodes to settle at ss, so
* that each edge starts from its side state's steady state; the sixteen measured edges are every arc, both edges, in every
* side state, to both outputs: A with B at 0 and at 1, B with A at 0 and at 1. Events 3 and 8 only set up the
* next side state.
* spread_over_mean: the slowest less the fastest delay over the mean of all sixteen.
*
* Leakage: one more copy, its outputs open, on a supply of its own, each input held by an ideal source. It is
* set to each of the four legal states in turn (A_N = !A, B_N = !B), each an operating point with gmin
* 1e-18 S, before the transient. sleep_leakage_pw is V times I summed over that supply and the four held
* inputs, the mean over the states.

.option gmin=1e-18
.param p=6n r=88.55p

* supplies: the cell and its drivers, the load
vpwr   vpwr 0 {vdd}
vload  vload 0 {vdd}

* the drivers of A and A_N; each one's input carries the complement of its pin
*   A rises at events 1, 4, 8 and falls at 2, 5
vain   ain 0 pwl(0 {vdd} {1*p} {vdd} {1*p+r} 0 {2*p} 0 {2*p+r} {vdd} {4*p} {vdd} {4*p+r} 0 {5*p} 0
+               {5*p+r} {vdd} {8*p} {vdd} {8*p+r} 0)
vanin  anin 0 pwl(0 0 {1*p} 0 {1*p+r} {vdd} {2*p} {vdd} {2*p+r} 0 {4*p} 0 {4*p+r} {vdd} {5*p} {vdd}
+               {5*p+r} 0 {8*p} 0 {8*p+r} {vdd})
xan    a ain 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
xap    a ain vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
ca     a 0 2f
xann   an anin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
xanp   an anin vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
can    an 0 2f

* B rises at events 3, 7, 10 and falls at 6, 9
vb     b 0 pwl(0 0 {3*p} 0 {3*p+r} {vdd} {6*p} {vdd} {6*p+r} 0 {7*p} 0 {7*p+r} {vdd} {9*p} {vdd} {9*p+r} 0
+               {10*p} 0 {10*p+r} {vdd})
vbn    bn 0 pwl(0 {vdd} {3*p} {vdd} {3*p+r} 0 {6*p} 0 {6*p+r} {vdd} {7*p} {vdd} {7*p+r} 0 {9*p} 0 {9*p+r} {vdd}
+               {10*p} {vdd} {10*p+r} 0)

xdut   a an b bn x xn vpwr 0 vpwr 0 bowl_xor2dr_1

* the FO4 loads
xl1    x 0 0 vload xl1 vload 0 vload 0 bowl_ptm_1
xl2    x 0 0 vload xl2 vload 0 vload 0 bowl_ptm_1
xl3    x 0 0 vload xl3 vload 0 vload 0 bowl_ptm_1
xl4    x 0 0 vload xl4 vload 0 vload 0 bowl_ptm_1
xnl1   xn 0 0 vload xnl1 vload 0 vload 0 bowl_ptm_1
xnl2   xn 0 0 vload xnl2 vload 0 vload 0 bowl_ptm_1
xnl3   xn 0 0 vload xnl3 vload 0 vload 0 bowl_ptm_1
xnl4   xn 0 0 vload xnl4 vload 0 vload 0 bowl_ptm_1

* leakage: one copy, set to each legal state in turn
vleak  vleak 0 {vdd}
vka    ka 0 0
vkan   kan 0 {vdd}
vkb    kb 0 0
vkbn   kbn 0 {vdd}
xleak  ka kan kb kbn kx kxn vleak 0 vleak 0 bowl_xor2dr_1

.control
set num_threads=1
* the states by A B, one operating point each: op1 to op4
op
let p = -(v(vleak)*i(vleak) + v(ka)*i(vka) + v(kan)*i(vkan) + v(kb)*i(vkb) + v(kbn)*i(vkbn))
let high = v(vleak)
set high = "$&high"
alter vkb dc = $high
alter vkbn dc = 0
op
let p = -(v(vleak)*i(vleak) + v(ka)*i(vka) + v(kan)*i(vkan) + v(kb)*i(vkb) + v(kbn)*i(vkbn))
alter vka dc = $high
alter vkan dc = 0
alter vkb dc = 0
alter vkbn dc = $high
op
let p = -(v(vleak)*i(vleak) + v(ka)*i(vka) + v(kan)*i(vkan) + v(kb)*i(vkb) + v(kbn)*i(vkbn))
alter vkb dc = $high
alter vkbn dc = 0
op
let p = -(v(vleak)*i(vleak) + v(ka)*i(vka) + v(kan)*i(vkan) + v(kb)*i(vkb) + v(kbn)*i(vkbn))
let sleep_leakage_pw = (op1.p + op2.p + op3.p + op4.p) / 4 * 1e12
print sleep_leakage_pw

* the held copy goes back to its first state for the transient
alter vka dc = 0
alter vkan dc = $high
alter vkb dc = 0
alter vkbn dc = $high

tran 1p 66n 0 5p
let half = v(vpwr)[0] / 2
meas tran x1  trig v(a) val=$&half rise=1 td=6n targ v(x)  val=$&half rise=1 td=6n
meas tran n1  trig v(a) val=$&half rise=1 td=6n targ v(xn) val=$&half fall=1 td=6n
meas tran x2  trig v(a) val=$&half fall=1 td=12n targ v(x)  val=$&half fall=1 td=12n
meas tran n2  trig v(a) val=$&half fall=1 td=12n targ v(xn) val=$&half rise=1 td=12n
meas tran x4  trig v(a) val=$&half rise=1 td=24n targ v(x)  val=$&half fall=1 td=24n
meas tran n4  trig v(a) val=$&half rise=1 td=24n targ v(xn) val=$&half rise=1 td=24n
meas tran x5  trig v(a) val=$&half fall=1 td=30n targ v(x)  val=$&half rise=1 td=30n
meas tran n5  trig v(a) val=$&half fall=1 td=30n targ v(xn) val=$&half fall=1 td=30n
meas tran x6  trig v(b) val=$&half fall=1 td=36n targ v(x)  val=$&half fall=1 td=36n
meas tran n6  trig v(b) val=$&half fall=1 td=36n targ v(xn) val=$&half rise=1 td=36n
meas tran x7  trig v(b) val=$&half rise=1 td=42n targ v(x)  val=$&half rise=1 td=42n
meas tran n7  trig v(b) val=$&half rise=1 td=42n targ v(xn) val=$&half fall=1 td=42n
meas tran x9  trig v(b) val=$&half fall=1 td=54n targ v(x)  val=$&half rise=1 td=54n
meas tran n9  trig v(b) val=$&half fall=1 td=54n targ v(xn) val=$&half fall=1 td=54n
meas tran x10 trig v(b) val=$&half rise=1 td=60n targ v(x)  val=$&half fall=1 td=60n
meas tran n10 trig v(b) val=$&half rise=1 td=60n targ v(xn) val=$&half rise=1 td=60n

* each edge in ps, named as doc/tune.csv names it
let px1 = x1*1e12
let pn1 = n1*1e12
let px2 = x2*1e12
let pn2 = n2*1e12
let px4 = x4*1e12
let pn4 = n4*1e12
let px5 = x5*1e12
let pn5 = n5*1e12
let px6 = x6*1e12
let pn6 = n6*1e12
let px7 = x7*1e12
let pn7 = n7*1e12
let px9 = x9*1e12
let pn9 = n9*1e12
let px10 = x10*1e12
let pn10 = n10*1e12
echo "edge A rise to X rise (B=0 B_N=1): $&px1 ps"
echo "edge A rise to X_N fall (B=0 B_N=1): $&pn1 ps"
echo "edge A fall to X fall (B=0 B_N=1): $&px2 ps"
echo "edge A fall to X_N rise (B=0 B_N=1): $&pn2 ps"
echo "edge A rise to X fall (B=1 B_N=0): $&px4 ps"
echo "edge A rise to X_N rise (B=1 B_N=0): $&pn4 ps"
echo "edge A fall to X rise (B=1 B_N=0): $&px5 ps"
echo "edge A fall to X_N fall (B=1 B_N=0): $&pn5 ps"
echo "edge B fall to X fall (A=0 A_N=1): $&px6 ps"
echo "edge B fall to X_N rise (A=0 A_N=1): $&pn6 ps"
echo "edge B rise to X rise (A=0 A_N=1): $&px7 ps"
echo "edge B rise to X_N fall (A=0 A_N=1): $&pn7 ps"
echo "edge B fall to X rise (A=1 A_N=0): $&px9 ps"
echo "edge B fall to X_N fall (A=1 A_N=0): $&pn9 ps"
echo "edge B rise to X fall (A=1 A_N=0): $&px10 ps"
echo "edge B rise to X_N rise (A=1 A_N=0): $&pn10 ps"

compose delays values $&px1 $&pn1 $&px2 $&pn2 $&px4 $&pn4 $&px5 $&pn5 $&px6 $&pn6 $&px7 $&pn7 $&px9 $&pn9 $&px10 $&pn10
let fastest_ps = vecmin(delays)
let slowest_ps = vecmax(delays)
let mean_ps = mean(delays)
let spread_over_mean = (slowest_ps - fastest_ps) / mean_ps
print fastest_ps slowest_ps mean_ps spread_over_mean
.endc

.end
