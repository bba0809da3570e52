* =============================================================================
* dsm_fill_1.cdl  Schematic of the one-site filler
* =============================================================================

.SUBCKT dsm_fill_1 VPWR VGND VPB VNB
.ENDS dsm_fill_1
