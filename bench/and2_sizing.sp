dsm_and2_2 sizing bench
* =============================================================================
* and2_sizing.sp  Levels of the dsm_and2_2 circuit at each pull width
* =============================================================================

* bench/sizing.tcl sets the corner, the model path, the fixed widths and the
* widths of wpull. Each input comes from a least-width inverter, the weakest
* driver of the library, which is where hazard H1 appears.
.option gmin=1e-15
.temp   25

.param vdd    = 0.5
.param wn_inv = 1.20
.param wp_inv = 0.42
.param wpass  = 0.42
.param wpull  = 1.20

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* -----------------------------------------------------------------------------
* Circuit of section 4.4
* -----------------------------------------------------------------------------

.subckt and2 a b y vpwr vgnd
XN0   an  a   vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn_inv}  L=0.15
XP0   an  a   vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_inv}  L=0.15
XN1   bn  b   vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn_inv}  L=0.15
XP1   bn  b   vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_inv}  L=0.15
XN2   bp  bn  vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn_inv}  L=0.15
XP2   bp  bn  vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_inv}  L=0.15
XN3A  y   an  vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wpull}   L=0.15  m=2
XP3   y   a   vgnd  vpwr  sky130_fd_pr__pfet_01v8      W={wpass}   L=0.15
XN4   y   a   bp    vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wpass}   L=0.15
XN5A  y   bn  vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wpull}   L=0.15  m=2
XP4A  y   bn  up    vpwr  sky130_fd_pr__pfet_01v8      W={wpull}   L=0.15  m=2
XP5A  up  an  vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wpull}   L=0.15  m=2
.ends and2

.subckt least_inverter in out vpwr vgnd
XN    out in  vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W=0.42       L=0.15
XP    out in  vpwr  vpwr  sky130_fd_pr__pfet_01v8      W=0.42       L=0.15
.ends least_inverter

* -----------------------------------------------------------------------------
* Driven inputs
* -----------------------------------------------------------------------------

* The output is loaded only by gates at DC, so the levels need no load.
Vpwr   vpwr  0     {vdd}
Vina   ina   0     0
Vinb   inb   0     0
Xda    ina   a     vpwr  0  least_inverter
Xdb    inb   b     vpwr  0  least_inverter
Xdut   a     b     y     vpwr  0  and2

* -----------------------------------------------------------------------------
* Operating point of every vector at each width
* -----------------------------------------------------------------------------

.control
foreach width 1.20
  alterparam wpull = $width
  reset
  echo "width = $width"

  * A = 1, B = 1: Y = 1
  op
  let supply = v(vpwr)
  set supply = "$&supply"
  let level = v(y)
  set y11 = "$&level"

  * A = 1, B = 0: Y = 0
  alter vinb dc = $supply
  op
  let level = v(y)
  set y10 = "$&level"

  * A = 0, B = 0: Y = 0
  alter vina dc = $supply
  op
  let level = v(y)
  set y00 = "$&level"

  * A = 0, B = 1: Y = 0
  alter vinb dc = 0
  op
  let level = v(y)
  set y01 = "$&level"

  * greatest low level
  let high = $y11
  let low = $y10
  if $y00 > low
    let low = $y00
  end
  if $y01 > low
    let low = $y01
  end
  let vdd_mv    = $supply * 1000
  let high_mv   = high * 1000
  let low_mv    = low * 1000
  let swing_pct = 100 * high / $supply
  if 100 * (1 - low / $supply) < swing_pct
    let swing_pct = 100 * (1 - low / $supply)
  end
  print vdd_mv
  print high_mv
  print low_mv
  print swing_pct
  destroy all
end
.endc

.end
