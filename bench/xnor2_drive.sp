dsm_xnor2_2 drive bench
* =============================================================================
* xnor2_drive.sp  Drive of the dsm_xnor2_2 circuit against dsm_inv_2
* =============================================================================

* bench/sizing.tcl sets the corner, the model path, the fixed widths, the
* widths of wn to scan, the least width and the bound. Every input is a
* straight ramp at the slew of the extracted dsm_inv_2 with a fan-out of four,
* the middle slew of the characteriser's index, and the extracted dsm_inv_2 is
* the reference.
.option gmin=1e-15
.temp   25

.param vdd    = 0.5
.param wp_an  = 0.42
.param wn     = 1.20
.param wp     = 0.42
.param half   = 1e-6
.param ramp   = 1e-9

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/dsm_inv_2.spice
.include bench/drive_reference.sp

* -----------------------------------------------------------------------------
* Circuits
* -----------------------------------------------------------------------------

.subckt xnor2 a b y vpwr vgnd
XN0A  an  a   vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn}     L=0.15  m=2
XP0A  an  a   vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_an}  L=0.15  m=2
XN1A  bn  b   vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn}     L=0.15  m=4
XP1A  bn  b   vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp}     L=0.15  m=4
XN2A  bp  bn  vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn}     L=0.15  m=4
XP2A  bp  bn  vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp}     L=0.15  m=4
XN3A  y   a   bp    vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn}     L=0.15  m=4
XP3A  y   an  bp    vpwr  sky130_fd_pr__pfet_01v8      W={wp}     L=0.15  m=4
XN4A  y   an  bn    vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn}     L=0.15  m=4
XP4A  y   a   bn    vpwr  sky130_fd_pr__pfet_01v8      W={wp}     L=0.15  m=4
.ends xnor2

* -----------------------------------------------------------------------------
* Cases
* -----------------------------------------------------------------------------

* Each sensitising state of each input has two cells, under 8 and 16 dsm_inv_2
* inputs, as the reference of bench/drive_reference.sp.
Xa01   in      0         out1_a0  vpwr  0  xnor2
Xa02   in      0         out2_a0  vpwr  0  xnor2
Xa11   in      vpwr      out1_a1  vpwr  0  xnor2
Xa12   in      vpwr      out2_a1  vpwr  0  xnor2
Xb01   0       in        out1_b0  vpwr  0  xnor2
Xb02   0       in        out2_b0  vpwr  0  xnor2
Xb11   vpwr    in        out1_b1  vpwr  0  xnor2
Xb12   vpwr    in        out2_b1  vpwr  0  xnor2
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
set swept  = wn
set widths = ( 1.20 )
set bound  = 1.2
set least  = 0.42
.endc

.include bench/drive_control.sp

.end
