* buf4_levels.sp  DC output levels of dsm_buf_4 under a fan-out of four
* =============================================================================

* The input comes from a dsm_inv_2 and the output drives four dsm_inv_2 inputs,
* as in the library's levels benches. Levels are operating points, one a vector,
* so that no settle window enters the figure.
.option gmin=1e-15

Vpwr   vpwr  0     {vdd}
Vin    in    0     0
Xdrive in    a     vpwr 0 vpwr 0 dsm_inv_2
Xdut   a     y     vpwr 0 vpwr 0 dsm_buf_4
Xload1 y     n1    vpwr 0 vpwr 0 dsm_inv_2
Xload2 y     n2    vpwr 0 vpwr 0 dsm_inv_2
Xload3 y     n3    vpwr 0 vpwr 0 dsm_inv_2
Xload4 y     n4    vpwr 0 vpwr 0 dsm_inv_2

.control
* vector A = 1, output high
op
let share = v(y) / v(vpwr)
set high_swing = "$&share"
let supply = v(vpwr)

* vector A = 0, output low
alter vin dc = $&supply
op
let swing = 1 - v(y) / v(vpwr)

* smaller of the two swings
if $high_swing < swing
  let swing = $high_swing
end
let swing_pct = 100 * swing
print swing_pct
.endc

.end
