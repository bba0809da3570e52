* inv2_energy.sp  Supply energy of one dsm_inv_2 cycle, second simulation
* =============================================================================

* tests/liberty.test puts the models and the extracted netlist above this body
* and fills the @NAME@ fields. One transient at a fixed step holds both input
* edges, and each half of it is integrated on its own. The characteriser
* instead runs each edge alone, in windows of its own.
.option gmin=1e-15

Vpwr   vpwr  0  @VDD@
Va     a     0  PULSE(0 @VDD@ @START@ @RAMP@ @RAMP@ @HALF@ @PERIOD@)
Xdut   a     y  vpwr 0 vpwr 0 dsm_inv_2
Cload  y     0  @LOAD@

.control
* leakage with A high, then low
alter @va[pulse] = [ @VDD@ @VDD@ 0 1 1 1 2 ]
op
let high_leak = -i(vpwr)
print high_leak
alter @va[pulse] = [ 0 0 0 1 1 1 2 ]
op
let low_leak = -i(vpwr)
print low_leak

* one cycle: A rises, then falls one half later
alter @va[pulse] = [ 0 @VDD@ @START@ @RAMP@ @RAMP@ @HALF@ @PERIOD@ ]
tran @STEP@ @END@ 0 @STEP@
meas tran first_charge integ i(vpwr) from=0 to=@MIDDLE@
meas tran second_charge integ i(vpwr) from=@MIDDLE@ to=@END@
let first_supply = -first_charge
let second_supply = -second_charge
print first_supply
print second_supply
.endc

.end
