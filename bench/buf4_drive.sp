dsm_buf_4 drive bench
* =============================================================================
* buf4_drive.sp  Drive of the dsm_buf_4 circuit against dsm_inv_2
* =============================================================================

* bench/sizing.tcl sets the corner, the model path, the fixed widths and the
* widths of wp_in. Every input is a straight ramp at the slew of the extracted
* dsm_inv_2 with a fan-out of four, the middle slew of the characteriser's
* index, and the extracted dsm_inv_2 is the reference.
.option gmin=1e-15
.temp   25

.param vdd    = 0.5
.param wn     = 1.20
.param wp_in  = 0.42
.param wp_out = 0.42
.param half   = 1e-6
.param ramp   = 1e-9

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/dsm_inv_2.spice

* -----------------------------------------------------------------------------
* Circuits
* -----------------------------------------------------------------------------

.subckt buf4 a y vpwr vgnd
XN0   an  a   vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn}      L=0.15
XP0   an  a   vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_in}   L=0.15
XN1A  y   an  vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn}      L=0.15  m=4
XP1A  y   an  vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_out}  L=0.15  m=4
.ends buf4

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

* The buffer has two cells, under 8 and 16 dsm_inv_2 inputs, the two largest
* loads of the load index.
Vin    in      0  pulse(0 {vdd} 1n {ramp} {ramp} {half} {2 * half})
Xref1  in      out1_ref  vpwr  0  vpwr  0  dsm_inv_2
Xref2  in      out2_ref  vpwr  0  vpwr  0  dsm_inv_2
Xa1    in      out1_a  vpwr  0  buf4
Xa2    in      out2_a  vpwr  0  buf4
Cref1  out1_ref  0  35.589f
Cref2  out2_ref  0  71.178f
Ca1    out1_a    0  35.589f
Ca2    out2_a    0  71.178f

* -----------------------------------------------------------------------------
* Delay slopes at each width
* -----------------------------------------------------------------------------

.control
set cases  = ( a )
set swept  = wp_in
set widths = ( 1.20 )
.endc

.include bench/drive_control.sp

.end
