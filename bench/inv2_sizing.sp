dsm_inv_2 sizing bench
* =============================================================================
* inv2_sizing.sp  Switching point and levels of one dsm_inv_2 finger pair
* =============================================================================

* bench/sizing.tcl sets the corner, the model path, Wp and the widths of Wn.
.option gmin=1e-15
.temp   25

.param vdd = 0.5
.param wn  = 0.42
.param wp  = 0.42

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* -----------------------------------------------------------------------------
* Finger pair
* -----------------------------------------------------------------------------

* The output is loaded only by gates at DC, so the levels need no load.
Vpwr  vpwr  0     {vdd}
Va    a     0     0
XN0   y     a     0     0     sky130_fd_pr__nfet_01v8_lvt  W={wn}  L=0.15
XP0   y     a     vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp}  L=0.15

* -----------------------------------------------------------------------------
* Transfer curve at each width
* -----------------------------------------------------------------------------

.dc va 0 {vdd} 0.5m

.control
foreach width 0.42
  alterparam wn = $width
  reset
  echo "width = $width"
  run
  meas dc vm when v(y)=v(a)
  let vdd_mv = v(vpwr)[0] * 1000
  let vm_mv  = vm * 1000

  * levels at the sweep ends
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
