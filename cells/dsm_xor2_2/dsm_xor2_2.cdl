* =============================================================================
* dsm_xor2_2.cdl  Schematic of the XOR with an output inverter
* =============================================================================

.SUBCKT dsm_xor2_2 A B Y VPWR VGND VPB VNB

* input inverters AN, BN and BP
XN0  AN A  VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP0  AN A  VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN1  BN B  VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP1  BN B  VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN2  BP BN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP2  BP BN VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15

* transmission gates to XN: BP when A = 1, BN when A = 0
XN3  XN A  BP   VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP3  XN AN BP   VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN4  XN AN BN   VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP4  XN A  BN   VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15

* output inverter, two fingers
XN5A Y  XN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XN5B Y  XN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP5A Y  XN VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP5B Y  XN VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
.ENDS dsm_xor2_2
