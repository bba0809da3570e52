dsm_buf_4 drive bench
* =============================================================================
* buf4_drive.sp  Drive of the dsm_buf_4 circuit against dsm_inv_2
* =============================================================================

* bench/sizing.tcl sets the corner, the model path, the fixed widths, the
* widths of wp_in to scan, the least width and the bound. Every input is a
* straight ramp at the slew of the extracted dsm_inv_2 with a fan-out of four,
* the middle slew of the characteriser's index, and the extracted dsm_inv_2 is
* the reference.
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
.include bench/drive_reference.sp

* -----------------------------------------------------------------------------
* Circuits
* -----------------------------------------------------------------------------

.subckt buf4 a y vpwr vgnd
XN0   an  a   vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn}      L=0.15
XP0   an  a   vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_in}   L=0.15
XN1A  y   an  vgnd  vgnd  sky130_fd_pr__nfet_01v8_lvt  W={wn}      L=0.15  m=4
XP1A  y   an  vpwr  vpwr  sky130_fd_pr__pfet_01v8      W={wp_out}  L=0.15  m=4
.ends buf4

* -----------------------------------------------------------------------------
* Cases
* -----------------------------------------------------------------------------

* The buffer has two cells, under 8 and 16 dsm_inv_2 inputs, as the
* reference of bench/drive_reference.sp.
Xa1    in      out1_a  vpwr  0  buf4
Xa2    in      out2_a  vpwr  0  buf4
Ca1    out1_a    0  35.589f
Ca2    out2_a    0  71.178f

* -----------------------------------------------------------------------------
* Delay slopes at each width
* -----------------------------------------------------------------------------

.control
set cases  = ( a )
set swept  = wp_in
set widths = ( 1.20 )
set bound  = 0.6
set least  = 0.42
.endc

.include bench/drive_control.sp

.end
