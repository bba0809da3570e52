dsm_and2_2 drive bench
* =============================================================================
* and2_drive.sp  Drive of the dsm_and2_2 circuit against dsm_inv_2
* =============================================================================

* bench/sizing.tcl sets the corner, the model path, the fixed widths, the
* widths of wpull to scan, the least width and the bound. Every input is a
* straight ramp at the slew of the extracted dsm_inv_2 with a fan-out of four,
* the middle slew of the characteriser's index, and the extracted dsm_inv_2 is
* the reference.
.option gmin=1e-15
.temp   25

.param vdd    = 0.5
.param wn_inv = 1.20
.param wp_inv = 0.42
.param wpass  = 0.42
.param wpull  = 1.20
.param half   = 1e-6
.param ramp   = 1e-9

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/dsm_inv_2.spice
.include bench/drive_reference.sp

* -----------------------------------------------------------------------------
* Circuits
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

* -----------------------------------------------------------------------------
* Cases
* -----------------------------------------------------------------------------

* The sensitising state of each input has two cells, under 8 and 16 dsm_inv_2
* inputs, as the reference of bench/drive_reference.sp.
Xa11   in      vpwr      out1_a1  vpwr  0  and2
Xa12   in      vpwr      out2_a1  vpwr  0  and2
Xb11   vpwr    in        out1_b1  vpwr  0  and2
Xb12   vpwr    in        out2_b1  vpwr  0  and2
Ca11   out1_a1   0  35.589f
Ca12   out2_a1   0  71.178f
Cb11   out1_b1   0  35.589f
Cb12   out2_b1   0  71.178f

* -----------------------------------------------------------------------------
* Delay slopes at each width
* -----------------------------------------------------------------------------

.control
set cases  = ( a1 b1 )
set swept  = wpull
set widths = ( 1.20 )
set bound  = 1.2
set least  = 0.42
.endc

.include bench/drive_control.sp

.end
