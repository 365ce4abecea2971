* bowl_and2dr_1 on the FO4 bench: delay spread over mean and sleep leakage (signoff bench fo4_and)
*
* Written from the definitions of the tuning loop in the architecture and the header of doc/cells.csv; it
* shares no code with bowl.figures or bowl.tune. signoff supplies the models, the temperature, the supply
* {vdd} and the extracted cells.
*
* Delay: A, A_N, B and B_N all sit on pass devices' sources (B and B_N on gates too), so each is driven by an
* inverter of 0.42/0.63 um (nfet_01v8, pfet_01v8_hvt) with 2 fF on its net, and the ramp is at that inverter's
* input. A pair switches together. Every ramp takes 88.55 ps from rail to rail (53.13 ps from 20 % to 80 %, the
* kit's third slew index). X and X_N each drive A0 of four bowl_ptm_1 with S = 0, S_N = 1 and A1 = 0, on a
* supply of their own. A delay runs from 50 % of the switching pin's swing (A or B, not its complement) to 50 %
* of the output's. One event every 6 ns, long enough for the pass devices' nodes to settle at ss, so
* that each edge starts from its side state's steady state; the eight measured edges are every arc, both edges, in every side state
* where the outputs follow the pin, to both outputs: A with B = 1, B with A = 1. Events 1, 4 and 5 only set up
* the next side state.
* spread_over_mean: the slowest less the fastest delay over the mean of all eight.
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

* the drivers; each one's input carries the complement of its pin
*   A rises at events 2, 5 and falls at 3
*   B rises at events 1, 6 and falls at 4, 7
vain   ain 0 pwl(0 {vdd} {2*p} {vdd} {2*p+r} 0 {3*p} 0 {3*p+r} {vdd} {5*p} {vdd} {5*p+r} 0)
vanin  anin 0 pwl(0 0 {2*p} 0 {2*p+r} {vdd} {3*p} {vdd} {3*p+r} 0 {5*p} 0 {5*p+r} {vdd})
vbin   bin 0 pwl(0 {vdd} {1*p} {vdd} {1*p+r} 0 {4*p} 0 {4*p+r} {vdd} {6*p} {vdd} {6*p+r} 0 {7*p} 0
+               {7*p+r} {vdd})
vbnin  bnin 0 pwl(0 0 {1*p} 0 {1*p+r} {vdd} {4*p} {vdd} {4*p+r} 0 {6*p} 0 {6*p+r} {vdd} {7*p} {vdd}
+               {7*p+r} 0)
xan    a ain 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
xap    a ain vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
ca     a 0 2f
xann   an anin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
xanp   an anin vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
can    an 0 2f
xbn    b bin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
xbp    b bin vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
cb     b 0 2f
xbnn   bn bnin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 pd=1.4 as=0.1176 ps=1.4
xbnp   bn bnin vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1764 pd=1.82 as=0.1764 ps=1.82
cbn    bn 0 2f

xdut   a an b bn x xn vpwr 0 vpwr 0 bowl_and2dr_1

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
xleak  ka kan kb kbn kx kxn vleak 0 vleak 0 bowl_and2dr_1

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

tran 1p 48n 0 5p
let half = v(vpwr)[0] / 2
meas tran x2 trig v(a) val=$&half rise=1 td=12n targ v(x)  val=$&half rise=1 td=12n
meas tran n2 trig v(a) val=$&half rise=1 td=12n targ v(xn) val=$&half fall=1 td=12n
meas tran x3 trig v(a) val=$&half fall=1 td=18n targ v(x)  val=$&half fall=1 td=18n
meas tran n3 trig v(a) val=$&half fall=1 td=18n targ v(xn) val=$&half rise=1 td=18n
meas tran x6 trig v(b) val=$&half rise=1 td=36n targ v(x)  val=$&half rise=1 td=36n
meas tran n6 trig v(b) val=$&half rise=1 td=36n targ v(xn) val=$&half fall=1 td=36n
meas tran x7 trig v(b) val=$&half fall=1 td=42n targ v(x)  val=$&half fall=1 td=42n
meas tran n7 trig v(b) val=$&half fall=1 td=42n targ v(xn) val=$&half rise=1 td=42n

* each edge in ps, named as doc/tune.csv names it
let px2 = x2*1e12
let pn2 = n2*1e12
let px3 = x3*1e12
let pn3 = n3*1e12
let px6 = x6*1e12
let pn6 = n6*1e12
let px7 = x7*1e12
let pn7 = n7*1e12
echo "edge A rise to X rise (B=1 B_N=0): $&px2 ps"
echo "edge A rise to X_N fall (B=1 B_N=0): $&pn2 ps"
echo "edge A fall to X fall (B=1 B_N=0): $&px3 ps"
echo "edge A fall to X_N rise (B=1 B_N=0): $&pn3 ps"
echo "edge B rise to X rise (A=1 A_N=0): $&px6 ps"
echo "edge B rise to X_N fall (A=1 A_N=0): $&pn6 ps"
echo "edge B fall to X fall (A=1 A_N=0): $&px7 ps"
echo "edge B fall to X_N rise (A=1 A_N=0): $&pn7 ps"

compose delays values $&px2 $&pn2 $&px3 $&pn3 $&px6 $&pn6 $&px7 $&pn7
let fastest_ps = vecmin(delays)
let slowest_ps = vecmax(delays)
let mean_ps = mean(delays)
let spread_over_mean = (slowest_ps - fastest_ps) / mean_ps
print fastest_ps slowest_ps mean_ps spread_over_mean
.endc

.end
