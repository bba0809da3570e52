* =============================================================================
* dsm_tap_1.cdl  Schematic of the well tap
* =============================================================================

.SUBCKT dsm_tap_1 VPWR VGND VPB VNB
.ENDS dsm_tap_1
