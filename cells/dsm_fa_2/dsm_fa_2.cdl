* =============================================================================
* dsm_fa_2.cdl  Schematic of the pass-transistor full adder
* =============================================================================

.SUBCKT dsm_fa_2 A B CI CO S VPWR VGND VPB VNB

* input inverters AN, BN, BP, CIN and CIP
XN0  AN  A   VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP0  AN  A   VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN1  BN  B   VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP1  BN  B   VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN2  BP  BN  VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP2  BP  BN  VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN3  CIN CI  VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP3  CIN CI  VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN4  CIP CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP4  CIP CIN VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15

* XNOR core to P: BP when A = 1, BN when A = 0
XN5  P   A   BP   VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP5  P   AN  BP   VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN6  P   AN  BN   VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP6  P   A   BN   VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15

* PN, the complement of P for the gates below
XN7  PN  P   VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP7  PN  P   VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15

* second core to SN, the complement of S: CIN when P = 1, CIP when P = 0
XN8  SN  P   CIN  VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP8  SN  PN  CIN  VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN9  SN  PN  CIP  VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP9  SN  P   CIP  VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15

* carry multiplexer to CON, the complement of CO: AN when P = 1, CIN when P = 0
XN10 CON P   AN   VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP10 CON PN  AN   VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN11 CON PN  CIN  VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP11 CON P   CIN  VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15

* output inverters of S and CO, two fingers each
XN12A S  SN  VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XN12B S  SN  VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP12A S  SN  VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP12B S  SN  VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XN13A CO CON VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XN13B CO CON VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP13A CO CON VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP13B CO CON VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
.ENDS dsm_fa_2
