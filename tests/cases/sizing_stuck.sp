probe_stuck sizing bench
* =============================================================================
* sizing_stuck.sp  Inverter finger pair without its pull-down, never switching
* =============================================================================

* tests/sizing.test registers this deck as a stand-in cell and runs it through
* the sizing driver. The output stays at VPWR, so the switching point is never
* found. The input stops at 0.8 VDD, because near VDD the off pfet and gmin
* would let the two curves touch at the last point.
.option gmin=1e-15
.temp   25

.param vdd = 0.5
.param wn  = 0.42
.param wp  = 0.42

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* -----------------------------------------------------------------------------
* Finger pair
* -----------------------------------------------------------------------------

Vpwr  vpwr  0     {vdd}
Va    a     0     0
XP0   y     a     vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp}  L=0.15

* -----------------------------------------------------------------------------
* Transfer curve at each width
* -----------------------------------------------------------------------------

.dc va 0 {0.8 * vdd} 0.5m

.control
foreach width 0.42
  alterparam wn = $width
  reset
  echo "width = $width"
  run
  meas dc vm when v(y)=v(a)
  let vdd_mv = v(vpwr)[0] * 1000
  let vm_mv  = vm * 1000
  let voh_mv = v(y)[0] * 1000
  let vol_mv = v(y)[length(v(y)) - 1] * 1000
  print vdd_mv
  print vm_mv
  print vol_mv
  print voh_mv
  destroy all
end
.endc

.end
