* =============================================================================
* dsm_tie_1.cdl  Schematic of the tie-high and tie-low cell
* =============================================================================

.SUBCKT dsm_tie_1 HI LO VPWR VGND VPB VNB
XN0 LO VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XP0 HI VGND VPWR VPB sky130_fd_pr__pfet_01v8     W=0.54 L=0.15
.ENDS dsm_tie_1
