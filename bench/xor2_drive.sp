dsm_xor2_2 drive bench
* =============================================================================
* xor2_drive.sp  Drive of the dsm_xor2_2 circuit against dsm_inv_2
* =============================================================================

* bench/sizing.tcl sets the corner, the model path, the fixed widths and the
* widths of wpass. Every input is a straight ramp at the slew of the extracted
* dsm_inv_2 with a fan-out of four, the middle slew of the characteriser's
* index, and the extracted dsm_inv_2 is the reference.
.option gmin=1e-15
.temp   25

.param vdd    = 0.5
.param wn_inv = 1.20
.param wp_inv = 0.42
.param wpass  = 0.42
.param wn_out = 1.20
.param wp_out = 0.42
.param half   = 1e-6
.param ramp   = 1e-9

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/dsm_inv_2.spice

* -----------------------------------------------------------------------------
* Circuits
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

.subckt fanout a vpwr vgnd
X1    a   y1  vpwr  vgnd  vpwr  vgnd  dsm_inv_2
X2    a   y2  vpwr  vgnd  vpwr  vgnd  dsm_inv_2
X3    a   y3  vpwr  vgnd  vpwr  vgnd  dsm_inv_2
.ends fanout

* -----------------------------------------------------------------------------
* Reference slew
* -----------------------------------------------------------------------------

* Four dsm_inv_2 stages from an ideal step, each with a fan-out of four, so
* that the last has the slew of a long chain
Vpwr   vpwr    0  {vdd}
Vmid   mid     0  {vdd / 2}
Vlow   low     0  {vdd / 5}
Vhigh  high    0  {vdd * 4 / 5}
Vstep  step    0  pulse(0 {vdd} 1n 1n 1n {half} {2 * half})
Xc1    step    c1  vpwr  0  vpwr  0  dsm_inv_2
Xc1l   c1      vpwr  0  fanout
Xc2    c1      c2  vpwr  0  vpwr  0  dsm_inv_2
Xc2l   c2      vpwr  0  fanout
Xc3    c2      c3  vpwr  0  vpwr  0  dsm_inv_2
Xc3l   c3      vpwr  0  fanout
Xc4    c3      c4  vpwr  0  vpwr  0  dsm_inv_2
Xc4l   c4      vpwr  0  fanout

* -----------------------------------------------------------------------------
* Cases
* -----------------------------------------------------------------------------

* Each sensitising state of each input has two cells, under 8 and 16 dsm_inv_2
* inputs, the two largest loads of the load index.
Vin    in      0  pulse(0 {vdd} 1n {ramp} {ramp} {half} {2 * half})
Xref1  in      out1_ref  vpwr  0  vpwr  0  dsm_inv_2
Xref2  in      out2_ref  vpwr  0  vpwr  0  dsm_inv_2
Xa01   in      0         out1_a0  vpwr  0  xor2
Xa02   in      0         out2_a0  vpwr  0  xor2
Xa11   in      vpwr      out1_a1  vpwr  0  xor2
Xa12   in      vpwr      out2_a1  vpwr  0  xor2
Xb01   0       in        out1_b0  vpwr  0  xor2
Xb02   0       in        out2_b0  vpwr  0  xor2
Xb11   vpwr    in        out1_b1  vpwr  0  xor2
Xb12   vpwr    in        out2_b1  vpwr  0  xor2
Cref1  out1_ref  0  35.589f
Cref2  out2_ref  0  71.178f
Ca01   out1_a0   0  35.589f
Ca02   out2_a0   0  71.178f
Ca11   out1_a1   0  35.589f
Ca12   out2_a1   0  71.178f
Cb01   out1_b0   0  35.589f
Cb02   out2_b0   0  71.178f
Cb11   out1_b1   0  35.589f
Cb12   out2_b1   0  71.178f

* -----------------------------------------------------------------------------
* Delay slopes at each width
* -----------------------------------------------------------------------------

.control
set cases  = ( a0 a1 b0 b1 )
set swept  = wpass
set widths = ( 1.20 )
.endc

.include bench/drive_control.sp

.end
