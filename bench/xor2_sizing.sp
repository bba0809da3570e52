dsm_xor2_2 sizing bench
* =============================================================================
* xor2_sizing.sp  Levels of the dsm_xor2_2 circuit at each pass width
* =============================================================================

* bench/sizing.tcl sets the corner, the model path, the fixed widths and the
* widths of wpass. Each input comes from a least-width inverter, the weakest
* driver of the library, which is where hazard H1 appears.
.option gmin=1e-15
.temp   25

.param vdd    = 0.5
.param wn_inv = 1.20
.param wp_inv = 0.42
.param wpass  = 0.42
.param wn_out = 1.20
.param wp_out = 0.42

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* -----------------------------------------------------------------------------
* Circuit of section 4.3
* -----------------------------------------------------------------------------

.subckt xor2 a b y vpwr vgnd
XN0   an  a   vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn_inv}  L=0.15
XP0   an  a   vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_inv}  L=0.15
XN1   bn  b   vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn_inv}  L=0.15
XP1   bn  b   vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_inv}  L=0.15
XN2   bp  bn  vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn_inv}  L=0.15
XP2   bp  bn  vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_inv}  L=0.15
XN3   xn  a   bp    vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wpass}   L=0.15
XP3   xn  an  bp    vpwr  sky130_fd_pr__pfet_01v8      W={wpass}   L=0.15
XN4   xn  an  bn    vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wpass}   L=0.15
XP4   xn  a   bn    vpwr  sky130_fd_pr__pfet_01v8      W={wpass}   L=0.15
XN5A  y   xn  vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn_out}  L=0.15  m=2
XP5A  y   xn  vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_out}  L=0.15  m=2
.ends xor2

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
Xdut   a     b     y     vpwr  0  xor2

* -----------------------------------------------------------------------------
* Operating point of every vector at each width
* -----------------------------------------------------------------------------

.control
foreach width 0.42
  alterparam wpass = $width
  reset
  echo "width = $width"

  * A = 1, B = 1: Y = 0
  op
  let supply = v(vpwr)
  set supply = "$&supply"
  let level = v(y)
  set y11 = "$&level"

  * A = 1, B = 0: Y = 1
  alter vinb dc = $supply
  op
  let level = v(y)
  set y10 = "$&level"

  * A = 0, B = 0: Y = 0
  alter vina dc = $supply
  op
  let level = v(y)
  set y00 = "$&level"

  * A = 0, B = 1: Y = 1
  alter vinb dc = 0
  op
  let level = v(y)
  set y01 = "$&level"

  * least high and greatest low level
  let high = $y10
  if $y01 < high
    let high = $y01
  end
  let low = $y11
  if $y00 > low
    let low = $y00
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
