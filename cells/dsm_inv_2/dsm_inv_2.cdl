* =============================================================================
* dsm_inv_2.cdl  Schematic of the drive-2 inverter
* =============================================================================

.SUBCKT dsm_inv_2 A Y VPWR VGND VPB VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.20 L=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
.ENDS dsm_inv_2
