* =============================================================================
* drive_control.sp  Drive scan of a sized cell against dsm_inv_2
* =============================================================================

* A drive deck sets the lists cases and widths, the bound, the least width of
* the sweep and the name of its swept parameter. For each case NAME and for
* the reference ref it holds two
* copies, one driving out1_NAME under the load index's second largest load
* and one driving out2_NAME under its largest, from the one input ramp on
* node in. The delay difference of the two copies is the slope, because both
* follow the same input edge.
*
* The deck scans its widths upward and stops at the first one within the
* bound, as scan_met of bench/sizing.tcl checks. The time base comes from the
* least width of the whole sweep, so that a scan that starts higher gives the
* same figures at a width.
.control
set num_threads = 1
set long = 1e-3

* time base from the slowest edge at the least width
* This run only finds the slowest delay, so its steps may grow to 20 us. Its
* delays came within 0.3 % of those of 1 us steps on the first four drive decks.
alterparam $swept = $least
alterparam half = $long
reset
tran 1u 2m 0 20u
let slowest = 0
foreach name ref $cases
  meas tran rise_$name when v(out2_$name)=v(mid) rise=1
  meas tran fall_$name when v(out2_$name)=v(mid) fall=1
  foreach edge rise fall
    let delay = {$edge}_$name
    if delay > $long
      let delay = delay - $long
    end
    if delay > slowest
      let slowest = delay
    end
  end
end
let span = 10 * slowest
set half = "$&span"
let step = span / 200
set tstep = "$&step"
let stop = 2 * span
set tstop = "$&stop"

* ramp from the chain's slew, at the final time step
alterparam half = $half
reset
tran $tstep $tstop
meas tran rise_low  when v(c4)=v(low)  rise=1
meas tran rise_high when v(c4)=v(high) rise=1
meas tran fall_high when v(c4)=v(high) fall=1
meas tran fall_low  when v(c4)=v(low)  fall=1
let full = ((rise_high - rise_low) + (fall_low - fall_high)) / 2 / 0.6
set ramp = "$&full"
alterparam ramp = $ramp
destroy all

foreach width $widths
  alterparam $swept = $width
  echo "width = $width"

  * both loads in one run
  reset
  tran $tstep $tstop
  foreach name ref $cases
    meas tran rise1_$name when v(out1_$name)=v(mid) rise=1
    meas tran rise2_$name when v(out2_$name)=v(mid) rise=1
    meas tran fall1_$name when v(out1_$name)=v(mid) fall=1
    meas tran fall2_$name when v(out2_$name)=v(mid) fall=1
  end

  * greatest slope over the cases, over the inverter's
  let rise_ratio = 0
  let fall_ratio = 0
  foreach name $cases
    let ratio = (rise2_$name - rise1_$name) / (rise2_ref - rise1_ref)
    if ratio > rise_ratio
      let rise_ratio = ratio
    end
    let ratio = (fall2_$name - fall1_$name) / (fall2_ref - fall1_ref)
    if ratio > fall_ratio
      let fall_ratio = ratio
    end
  end
  print rise_ratio
  print fall_ratio

  * stop at the first width within the bound
  let greater = rise_ratio
  if fall_ratio > greater
    let greater = fall_ratio
  end
  let within = greater <= $bound
  set within = "$&within"
  destroy all
  if $within = 1
    break
  end
end
.endc
