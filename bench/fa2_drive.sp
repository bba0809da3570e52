dsm_fa_2 drive bench
* =============================================================================
* fa2_drive.sp  Drive of the dsm_fa_2 circuit against dsm_inv_2
* =============================================================================

* bench/sizing.tcl sets the corner, the model path, the fixed widths, the
* widths of wpass to scan, the least width and the bound. Every input is a
* straight ramp at the slew of the extracted dsm_inv_2 with a fan-out of four,
* the middle slew of the characteriser's index, and the extracted dsm_inv_2 is
* the reference.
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
.include bench/drive_reference.sp

* -----------------------------------------------------------------------------
* Circuits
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

* -----------------------------------------------------------------------------
* Cases
* -----------------------------------------------------------------------------

* Each sensitising state of each input has two cells, under 8 and 16 dsm_inv_2
* inputs, as the reference of bench/drive_reference.sp. A case is named by the
* output, the input and the levels of the other two inputs in the order A, B,
* CI. Where the other two inputs differ, the input moves CO too, and the same
* cells carry that case on CO under the same loads. Elsewhere CO carries the
* middle load of the index, as in the characteriser.
Xsa001  in    0     0     mid1_sa00      out1_sa00      vpwr  0  fa2
Xsa002  in    0     0     mid2_sa00      out2_sa00      vpwr  0  fa2
Xsa011  in    0     vpwr  out1_coa01     out1_sa01      vpwr  0  fa2
Xsa012  in    0     vpwr  out2_coa01     out2_sa01      vpwr  0  fa2
Xsa101  in    vpwr  0     out1_coa10     out1_sa10      vpwr  0  fa2
Xsa102  in    vpwr  0     out2_coa10     out2_sa10      vpwr  0  fa2
Xsa111  in    vpwr  vpwr  mid1_sa11      out1_sa11      vpwr  0  fa2
Xsa112  in    vpwr  vpwr  mid2_sa11      out2_sa11      vpwr  0  fa2
Xsb001  0     in    0     mid1_sb00      out1_sb00      vpwr  0  fa2
Xsb002  0     in    0     mid2_sb00      out2_sb00      vpwr  0  fa2
Xsb011  0     in    vpwr  out1_cob01     out1_sb01      vpwr  0  fa2
Xsb012  0     in    vpwr  out2_cob01     out2_sb01      vpwr  0  fa2
Xsb101  vpwr  in    0     out1_cob10     out1_sb10      vpwr  0  fa2
Xsb102  vpwr  in    0     out2_cob10     out2_sb10      vpwr  0  fa2
Xsb111  vpwr  in    vpwr  mid1_sb11      out1_sb11      vpwr  0  fa2
Xsb112  vpwr  in    vpwr  mid2_sb11      out2_sb11      vpwr  0  fa2
Xsci001  0     0     in    mid1_sci00     out1_sci00     vpwr  0  fa2
Xsci002  0     0     in    mid2_sci00     out2_sci00     vpwr  0  fa2
Xsci011  0     vpwr  in    out1_coci01    out1_sci01     vpwr  0  fa2
Xsci012  0     vpwr  in    out2_coci01    out2_sci01     vpwr  0  fa2
Xsci101  vpwr  0     in    out1_coci10    out1_sci10     vpwr  0  fa2
Xsci102  vpwr  0     in    out2_coci10    out2_sci10     vpwr  0  fa2
Xsci111  vpwr  vpwr  in    mid1_sci11     out1_sci11     vpwr  0  fa2
Xsci112  vpwr  vpwr  in    mid2_sci11     out2_sci11     vpwr  0  fa2
Csa001   out1_sa00      0  35.589f
Csa00m1  mid1_sa00      0  17.795f
Csa002   out2_sa00      0  71.178f
Csa00m2  mid2_sa00      0  17.795f
Csa011   out1_sa01      0  35.589f
Ccoa011  out1_coa01     0  35.589f
Csa012   out2_sa01      0  71.178f
Ccoa012  out2_coa01     0  71.178f
Csa101   out1_sa10      0  35.589f
Ccoa101  out1_coa10     0  35.589f
Csa102   out2_sa10      0  71.178f
Ccoa102  out2_coa10     0  71.178f
Csa111   out1_sa11      0  35.589f
Csa11m1  mid1_sa11      0  17.795f
Csa112   out2_sa11      0  71.178f
Csa11m2  mid2_sa11      0  17.795f
Csb001   out1_sb00      0  35.589f
Csb00m1  mid1_sb00      0  17.795f
Csb002   out2_sb00      0  71.178f
Csb00m2  mid2_sb00      0  17.795f
Csb011   out1_sb01      0  35.589f
Ccob011  out1_cob01     0  35.589f
Csb012   out2_sb01      0  71.178f
Ccob012  out2_cob01     0  71.178f
Csb101   out1_sb10      0  35.589f
Ccob101  out1_cob10     0  35.589f
Csb102   out2_sb10      0  71.178f
Ccob102  out2_cob10     0  71.178f
Csb111   out1_sb11      0  35.589f
Csb11m1  mid1_sb11      0  17.795f
Csb112   out2_sb11      0  71.178f
Csb11m2  mid2_sb11      0  17.795f
Csci001   out1_sci00     0  35.589f
Csci00m1  mid1_sci00     0  17.795f
Csci002   out2_sci00     0  71.178f
Csci00m2  mid2_sci00     0  17.795f
Csci011   out1_sci01     0  35.589f
Ccoci011  out1_coci01    0  35.589f
Csci012   out2_sci01     0  71.178f
Ccoci012  out2_coci01    0  71.178f
Csci101   out1_sci10     0  35.589f
Ccoci101  out1_coci10    0  35.589f
Csci102   out2_sci10     0  71.178f
Ccoci102  out2_coci10    0  71.178f
Csci111   out1_sci11     0  35.589f
Csci11m1  mid1_sci11     0  17.795f
Csci112   out2_sci11     0  71.178f
Csci11m2  mid2_sci11     0  17.795f

* -----------------------------------------------------------------------------
* Delay slopes at each width
* -----------------------------------------------------------------------------

.control
set cases  = ( sa00 sa01 sa10 sa11 sb00 sb01 sb10 sb11 sci00 sci01 sci10 sci11 coa01 coa10 cob01 cob10 coci01 coci10 )
set swept  = wpass
set widths = ( 1.20 )
set bound  = 1.2
set least  = 0.42
.endc

.include bench/drive_control.sp

.end
