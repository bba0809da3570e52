* xor2_levels.sp  DC output levels of dsm_xor2_2 under a fan-out of four
* =============================================================================

* Each input comes from a dsm_inv_2 and the output drives four dsm_inv_2 inputs,
* as in the library's levels benches. Levels are operating points, one a vector,
* so that no settle window enters the figure.
.option gmin=1e-15

Vpwr   vpwr  0     {vdd}
Vina   ina   0     0
Vinb   inb   0     0
Xdrva  ina   a     vpwr 0 vpwr 0 dsm_inv_2
Xdrvb  inb   b     vpwr 0 vpwr 0 dsm_inv_2
Xdut   a     b     y    vpwr 0 vpwr 0 dsm_xor2_2
Xload1 y     n1    vpwr 0 vpwr 0 dsm_inv_2
Xload2 y     n2    vpwr 0 vpwr 0 dsm_inv_2
Xload3 y     n3    vpwr 0 vpwr 0 dsm_inv_2
Xload4 y     n4    vpwr 0 vpwr 0 dsm_inv_2

.control
* vector A = 1, B = 1, output low
op
let supply = v(vpwr)
set supply = "$&supply"
let share = 1 - v(y) / v(vpwr)
set swing = "$&share"

* vector A = 1, B = 0, output high
alter vinb dc = $supply
op
let share = v(y) / v(vpwr)
if share < $swing
  set swing = "$&share"
end

* vector A = 0, B = 0, output low
alter vina dc = $supply
op
let share = 1 - v(y) / v(vpwr)
if share < $swing
  set swing = "$&share"
end

* vector A = 0, B = 1, output high
alter vinb dc = 0
op
let share = v(y) / v(vpwr)
if share < $swing
  set swing = "$&share"
end

* least swing over the vectors
let swing_pct = 100 * $swing
print swing_pct
.endc

.end
