* =============================================================================
* dsm_buf_4.cdl  Schematic of the drive-4 buffer
* =============================================================================

.SUBCKT dsm_buf_4 A Y VPWR VGND VPB VNB

* input inverter AN
XN0  AN A  VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP0  AN A  VPWR VPB sky130_fd_pr__pfet_01v8     W=0.84 L=0.15

* output inverter, four fingers
XN1A Y  AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XN1B Y  AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XN1C Y  AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XN1D Y  AN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP1A Y  AN VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP1B Y  AN VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP1C Y  AN VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP1D Y  AN VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
.ENDS dsm_buf_4
