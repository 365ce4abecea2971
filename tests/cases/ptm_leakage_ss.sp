* bowl_ptm_1 at ss: leakage of one held state from every source, apart from bowl.characterise
* Run in a folder that holds models.spice (the kit's ss models as bowl.spice.models writes them) and
* bowl_ptm_1.spice (from `signoff extract`):  ngspice -b ptm_leakage_ss.sp
* ss, 1.60 V, 100 C (the .temp comes with the models). State A0 = A1 = 1, S = 0, S_N = 1, output open.
* In this state A0 and A1 feed the pass diffusions, so the held inputs give most of the power and the
* supply alone is about a third of it.

.include models.spice
.include bowl_ptm_1.spice
.option gmin=1e-15

vdd  pwr 0 1.6
va0  a0 0 1.6
va1  a1 0 1.6
vs   s 0 0
vsn  sn 0 1.6
xdut a0 a1 s sn y pwr 0 pwr 0 bowl_ptm_1

.control
op
* ngspice takes a source's current as flowing into its positive node
let supply = -1.6 * i(vdd)
let held = -1.6 * i(va0) - 1.6 * i(va1) - 0 * i(vs) - 1.6 * i(vsn)
let every = supply + held
print supply
print held
print every
quit
.endc
.end
