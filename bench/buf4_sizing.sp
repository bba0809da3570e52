dsm_buf_4 sizing bench
* =============================================================================
* buf4_sizing.sp  Levels of the dsm_buf_4 circuit at each input width
* =============================================================================

* bench/sizing.tcl sets the corner, the model path, the fixed widths and the
* widths of wp_in. The input comes from a least-width inverter, the weakest
* driver of the library.
.option gmin=1e-15
.temp   25

.param vdd    = 0.5
.param wn     = 1.20
.param wp_in  = 0.42
.param wp_out = 0.42

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* -----------------------------------------------------------------------------
* Circuit of section 4.1
* -----------------------------------------------------------------------------

.subckt buf4 a y vpwr vgnd
XN0   an  a   vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn}      L=0.15
XP0   an  a   vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_in}   L=0.15
XN1A  y   an  vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn}      L=0.15  m=4
XP1A  y   an  vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_out}  L=0.15  m=4
.ends buf4

.subckt least_inverter in out vpwr vgnd
XN    out in  vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W=0.42       L=0.15
XP    out in  vpwr  vpwr  sky130_fd_pr__pfet_01v8      W=0.42       L=0.15
.ends least_inverter

* -----------------------------------------------------------------------------
* Driven input
* -----------------------------------------------------------------------------

* The output is loaded only by gates at DC, so the levels need no load.
Vpwr   vpwr  0     {vdd}
Vina   ina   0     0
Xda    ina   a     vpwr  0  least_inverter
Xdut   a     y     vpwr  0  buf4

* -----------------------------------------------------------------------------
* Operating point of both vectors at each width
* -----------------------------------------------------------------------------

.control
foreach width 0.42
  alterparam wp_in = $width
  reset
  echo "width = $width"

  * A = 1: Y = 1
  op
  let supply = v(vpwr)
  set supply = "$&supply"
  let level = v(y)
  set high = "$&level"

  * A = 0: Y = 0
  alter vina dc = $supply
  op
  let level = v(y)
  set low = "$&level"

  let vdd_mv    = $supply * 1000
  let high_mv   = $high * 1000
  let low_mv    = $low * 1000
  let swing_pct = 100 * $high / $supply
  if 100 * (1 - $low / $supply) < swing_pct
    let swing_pct = 100 * (1 - $low / $supply)
  end
  print vdd_mv
  print high_mv
  print low_mv
  print swing_pct
  destroy all
end
.endc

.end
