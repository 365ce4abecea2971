* bowl_counter: one vector, 0011 to 0001 with CIN low, S and CO crossings by meas
*
* A second simulation of the counter bench's figure code on the extracted routed block. Run from the
* repository root after `make block`: ngspice -b benches/counter_vector.sp
* tt, 1.80 V, 25 C. C falls and C_N rises on straight 100 ps ramps from 1 ns, so the ramps' 50 % point is at
* 1.05 ns; A, B and CIN are low, D is high. S rises, CO falls, and each rail's first and last 50 % crossing
* after 1 ns is measured from there. The second copy's rails carry 4 fF each.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/block/extracted/bowl_counter.spice
.temp 25
.options klu

vpwr   vpwr 0 1.8
va     a 0 0
van    an 0 1.8
vb     b 0 0
vbn    bn 0 1.8
vc     c 0 pwl(0 1.8 1n 1.8 1.1n 0)
vcn    cn 0 pwl(0 0 1n 0 1.1n 1.8)
vd     d 0 1.8
vdn    dn 0 0
vcin   cin 0 0
vcinn  cinn 0 1.8
cs2    s2 0 4f
cs2n   s2n 0 4f
cco2   co2 0 4f
cco2n  co2n 0 4f
ccout2 cout2 0 4f
ccout2n cout2n 0 4f

xblock a an b bn c cn d dn cin cinn s sn co con cout coutn s2 s2n co2 co2n cout2 cout2n spare vpwr 0 bowl_counter

.control
set num_threads=1
tran 1p 5n 0 10p
meas tran s_first when v(s)=0.9 td=1n cross=1
meas tran s_last when v(s)=0.9 td=1n cross=last
meas tran sn_first when v(sn)=0.9 td=1n cross=1
meas tran sn_last when v(sn)=0.9 td=1n cross=last
meas tran co_first when v(co)=0.9 td=1n cross=1
meas tran co_last when v(co)=0.9 td=1n cross=last
meas tran con_first when v(con)=0.9 td=1n cross=1
meas tran con_last when v(con)=0.9 td=1n cross=last
compose firsts values $&s_first $&sn_first $&co_first $&con_first
compose lasts values $&s_last $&sn_last $&co_last $&con_last
let fastest_ps = (vecmin(firsts) - 1.05e-9) * 1e12
let slowest_ps = (vecmax(lasts) - 1.05e-9) * 1e12
print fastest_ps slowest_ps
.endc

.end
