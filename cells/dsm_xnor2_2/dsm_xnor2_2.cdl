* =============================================================================
* dsm_xnor2_2.cdl  Schematic of the pass-transistor XNOR
* =============================================================================

.SUBCKT dsm_xnor2_2 A B Y VPWR VGND VPB VNB

* input inverters AN, BN and BP
XN0A AN A  VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XN0B AN A  VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XP0A AN A  VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP0B AN A  VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN1A BN B  VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XN1B BN B  VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XN1C BN B  VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XN1D BN B  VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XP1A BN B  VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP1B BN B  VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP1C BN B  VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP1D BN B  VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN2A BP BN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XN2B BP BN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XN2C BP BN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XN2D BP BN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XP2A BP BN VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP2B BP BN VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP2C BP BN VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP2D BP BN VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15

* transmission gates: BP when A = 1, BN when A = 0
XN3A Y  A  BP   VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XN3B Y  A  BP   VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XN3C Y  A  BP   VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XN3D Y  A  BP   VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XP3A Y  AN BP   VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP3B Y  AN BP   VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP3C Y  AN BP   VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP3D Y  AN BP   VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN4A Y  AN BN   VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XN4B Y  AN BN   VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XN4C Y  AN BN   VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XN4D Y  AN BN   VNB sky130_fd_pr__nfet_01v8_lvt W=1.32 L=0.15
XP4A Y  A  BN   VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP4B Y  A  BN   VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP4C Y  A  BN   VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP4D Y  A  BN   VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
.ENDS dsm_xnor2_2
