* =============================================================================
* fa2_levels.sp  DC output levels of dsm_fa_2 under a fan-out of four
* =============================================================================

* Each input comes from a dsm_inv_2 and each output drives four dsm_inv_2
* inputs, as in the library's levels benches. Levels are operating points, one
* a vector, so that no settle window enters the figure. The vectors run in Gray
* order, so that each operating point starts from a neighbour's.
.option gmin=1e-15

Vpwr   vpwr  0     {vdd}
Vina   ina   0     0
Vinb   inb   0     0
Vinc   inc   0     0
Xdrva  ina   a     vpwr 0 vpwr 0 dsm_inv_2
Xdrvb  inb   b     vpwr 0 vpwr 0 dsm_inv_2
Xdrvc  inc   ci    vpwr 0 vpwr 0 dsm_inv_2
Xdut   a     b     ci    co  s  vpwr 0 vpwr 0 dsm_fa_2
Xlds1  s     ns1   vpwr 0 vpwr 0 dsm_inv_2
Xlds2  s     ns2   vpwr 0 vpwr 0 dsm_inv_2
Xlds3  s     ns3   vpwr 0 vpwr 0 dsm_inv_2
Xlds4  s     ns4   vpwr 0 vpwr 0 dsm_inv_2
Xldc1  co    nc1   vpwr 0 vpwr 0 dsm_inv_2
Xldc2  co    nc2   vpwr 0 vpwr 0 dsm_inv_2
Xldc3  co    nc3   vpwr 0 vpwr 0 dsm_inv_2
Xldc4  co    nc4   vpwr 0 vpwr 0 dsm_inv_2

.control
* vector A = 1, B = 1, CI = 1: S = 1, CO = 1
op
let supply = v(vpwr)
set supply = "$&supply"
let share = v(s) / v(vpwr)
set swing = "$&share"
let share = v(co) / v(vpwr)
if share < $swing
  set swing = "$&share"
end

* vector A = 1, B = 1, CI = 0: S = 0, CO = 1
alter vinc dc = $supply
op
let share = 1 - v(s) / v(vpwr)
if share < $swing
  set swing = "$&share"
end
let share = v(co) / v(vpwr)
if share < $swing
  set swing = "$&share"
end

* vector A = 1, B = 0, CI = 0: S = 1, CO = 0
alter vinb dc = $supply
op
let share = v(s) / v(vpwr)
if share < $swing
  set swing = "$&share"
end
let share = 1 - v(co) / v(vpwr)
if share < $swing
  set swing = "$&share"
end

* vector A = 1, B = 0, CI = 1: S = 0, CO = 1
alter vinc dc = 0
op
let share = 1 - v(s) / v(vpwr)
if share < $swing
  set swing = "$&share"
end
let share = v(co) / v(vpwr)
if share < $swing
  set swing = "$&share"
end

* vector A = 0, B = 0, CI = 1: S = 1, CO = 0
alter vina dc = $supply
op
let share = v(s) / v(vpwr)
if share < $swing
  set swing = "$&share"
end
let share = 1 - v(co) / v(vpwr)
if share < $swing
  set swing = "$&share"
end

* vector A = 0, B = 0, CI = 0: S = 0, CO = 0
alter vinc dc = $supply
op
let share = 1 - v(s) / v(vpwr)
if share < $swing
  set swing = "$&share"
end
let share = 1 - v(co) / v(vpwr)
if share < $swing
  set swing = "$&share"
end

* vector A = 0, B = 1, CI = 0: S = 1, CO = 0
alter vinb dc = 0
op
let share = v(s) / v(vpwr)
if share < $swing
  set swing = "$&share"
end
let share = 1 - v(co) / v(vpwr)
if share < $swing
  set swing = "$&share"
end

* vector A = 0, B = 1, CI = 1: S = 0, CO = 1
alter vinc dc = 0
op
let share = 1 - v(s) / v(vpwr)
if share < $swing
  set swing = "$&share"
end
let share = v(co) / v(vpwr)
if share < $swing
  set swing = "$&share"
end

* least swing over the vectors and outputs
let swing_pct = 100 * $swing
print swing_pct
.endc

.end
