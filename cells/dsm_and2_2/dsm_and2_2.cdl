* =============================================================================
* dsm_and2_2.cdl  Schematic of the pass-transistor AND
* =============================================================================

.SUBCKT dsm_and2_2 A B Y VPWR VGND VPB VNB

* input inverters AN, BN and BP
XN0  AN A  VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP0  AN A  VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN1  BN B  VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP1  BN B  VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN2  BP BN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP2  BP BN VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15

* n1 and p1 pass VGND when A = 0
XN3A Y  AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.08 L=0.15
XN3B Y  AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.08 L=0.15
XP3  Y  A  VGND VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15

* n2 passes BP when A = 1, n3 pulls Y low when B = 0
XN4  Y  A  BP   VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XN5A Y  BN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.08 L=0.15
XN5B Y  BN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.08 L=0.15

* p3 and p4 restore VPWR when A = B = 1
XP4A Y  BN UP   VPB sky130_fd_pr__pfet_01v8     W=1.08 L=0.15
XP4B Y  BN UP   VPB sky130_fd_pr__pfet_01v8     W=1.08 L=0.15
XP5A UP AN VPWR VPB sky130_fd_pr__pfet_01v8     W=1.08 L=0.15
XP5B UP AN VPWR VPB sky130_fd_pr__pfet_01v8     W=1.08 L=0.15
.ENDS dsm_and2_2
