* tie_dc.sp  DC levels of dsm_tie_1 under a 1 nA load
* =============================================================================

* Each load pulls its output towards the other rail. An output with a missing
* contact then drifts by hundreds of millivolts instead of reading 0 V.
.option gmin=1e-15

Vpwr  vpwr 0    {vdd}
Xtie  hi   lo   vpwr 0 vpwr 0 dsm_tie_1
Ihi   hi   0    1n
Ilo   vpwr lo   1n

.control
op
let hi_drop_mv = (v(vpwr) - v(hi)) * 1000
let lo_rise_mv = v(lo) * 1000
print hi_drop_mv
print lo_rise_mv
.endc

.end
