* =============================================================================
* drive_control.sp  Delay slopes of a sized cell against dsm_inv_2
* =============================================================================

* A drive deck sets the lists cases and widths and the name of its swept
* parameter. For each case NAME and for the reference ref it holds two
* copies, one driving out1_NAME under the load index's second largest load
* and one driving out2_NAME under its largest, from the one input ramp on
* node in. The delay difference of the two copies is the slope, because both
* follow the same input edge.
.control
set num_threads = 1
set first = 1
set long = 1e-3

foreach width $widths
  alterparam $swept = $width

  * time base from the slowest edge at the least width
  if $first = 1
    alterparam half = $long
    reset
    tran 1u 2m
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
    set first = 0
    destroy all
  end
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
  destroy all
end
.endc
