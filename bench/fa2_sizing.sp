dsm_fa_2 sizing bench
* =============================================================================
* fa2_sizing.sp  Levels of the dsm_fa_2 circuit at each pass width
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
* Circuit of section 4.5
* -----------------------------------------------------------------------------

.subckt fa2 a b ci co s vpwr vgnd
XN0   an   a    vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn_inv}  L=0.15
XP0   an   a    vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_inv}  L=0.15
XN1   bn   b    vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn_inv}  L=0.15
XP1   bn   b    vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_inv}  L=0.15
XN2   bp   bn   vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn_inv}  L=0.15
XP2   bp   bn   vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_inv}  L=0.15
XN3   cin  ci   vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn_inv}  L=0.15
XP3   cin  ci   vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_inv}  L=0.15
XN4   cip  cin  vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn_inv}  L=0.15
XP4   cip  cin  vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_inv}  L=0.15
XN5   p    a    bp    vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wpass}   L=0.15
XP5   p    an   bp    vpwr  sky130_fd_pr__pfet_01v8      W={wpass}   L=0.15
XN6   p    an   bn    vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wpass}   L=0.15
XP6   p    a    bn    vpwr  sky130_fd_pr__pfet_01v8      W={wpass}   L=0.15
XN7   pn   p    vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn_inv}  L=0.15
XP7   pn   p    vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_inv}  L=0.15
XN8   sn   p    cin   vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wpass}   L=0.15
XP8   sn   pn   cin   vpwr  sky130_fd_pr__pfet_01v8      W={wpass}   L=0.15
XN9   sn   pn   cip   vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wpass}   L=0.15
XP9   sn   p    cip   vpwr  sky130_fd_pr__pfet_01v8      W={wpass}   L=0.15
XN10  con  p    an    vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wpass}   L=0.15
XP10  con  pn   an    vpwr  sky130_fd_pr__pfet_01v8      W={wpass}   L=0.15
XN11  con  pn   cin   vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wpass}   L=0.15
XP11  con  p    cin   vpwr  sky130_fd_pr__pfet_01v8      W={wpass}   L=0.15
XN12A s    sn   vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn_out}  L=0.15  m=2
XP12A s    sn   vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_out}  L=0.15  m=2
XN13A co   con  vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn_out}  L=0.15  m=2
XP13A co   con  vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_out}  L=0.15  m=2
.ends fa2

.subckt least_inverter in out vpwr vgnd
XN    out in  vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W=0.42       L=0.15
XP    out in  vpwr  vpwr  sky130_fd_pr__pfet_01v8      W=0.42       L=0.15
.ends least_inverter

* -----------------------------------------------------------------------------
* Driven inputs
* -----------------------------------------------------------------------------

* The outputs are loaded only by gates at DC, so the levels need no load.
Vpwr   vpwr  0     {vdd}
Vina   ina   0     0
Vinb   inb   0     0
Vinc   inc   0     0
Xda    ina   a     vpwr  0  least_inverter
Xdb    inb   b     vpwr  0  least_inverter
Xdc    inc   ci    vpwr  0  least_inverter
Xdut   a     b     ci    co  s  vpwr  0  fa2

* -----------------------------------------------------------------------------
* Operating point of every vector at each width
* -----------------------------------------------------------------------------

.control
foreach width 0.42
  alterparam wpass = $width
  reset
  echo "width = $width"

  * A = 1, B = 1, CI = 1: S = 1, CO = 1
  op
  let supply = v(vpwr)
  set supply = "$&supply"
  let level = v(s)
  set high = "$&level"
  let level = v(co)
  if level < $high
    set high = "$&level"
  end

  * A = 1, B = 1, CI = 0: S = 0, CO = 1
  alter vinc dc = $supply
  op
  let level = v(s)
  set low = "$&level"
  let level = v(co)
  if level < $high
    set high = "$&level"
  end

  * A = 1, B = 0, CI = 0: S = 1, CO = 0
  alter vinb dc = $supply
  op
  let level = v(s)
  if level < $high
    set high = "$&level"
  end
  let level = v(co)
  if level > $low
    set low = "$&level"
  end

  * A = 1, B = 0, CI = 1: S = 0, CO = 1
  alter vinc dc = 0
  op
  let level = v(s)
  if level > $low
    set low = "$&level"
  end
  let level = v(co)
  if level < $high
    set high = "$&level"
  end

  * A = 0, B = 0, CI = 1: S = 1, CO = 0
  alter vina dc = $supply
  op
  let level = v(s)
  if level < $high
    set high = "$&level"
  end
  let level = v(co)
  if level > $low
    set low = "$&level"
  end

  * A = 0, B = 0, CI = 0: S = 0, CO = 0
  alter vinc dc = $supply
  op
  let level = v(s)
  if level > $low
    set low = "$&level"
  end
  let level = v(co)
  if level > $low
    set low = "$&level"
  end

  * A = 0, B = 1, CI = 0: S = 1, CO = 0
  alter vinb dc = 0
  op
  let level = v(s)
  if level < $high
    set high = "$&level"
  end
  let level = v(co)
  if level > $low
    set low = "$&level"
  end

  * A = 0, B = 1, CI = 1: S = 0, CO = 1
  alter vinc dc = 0
  op
  let level = v(s)
  if level > $low
    set low = "$&level"
  end
  let level = v(co)
  if level < $high
    set high = "$&level"
  end

  * least high and greatest low level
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
