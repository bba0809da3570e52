* =============================================================================
* levels_inv2.sp  Ideal dsm_inv_2 for the levels bench tests
* =============================================================================

* Switches rail to rail at half the supply and needs no models, so that a
* levels run takes milliseconds. Its input draws no current.
.subckt dsm_inv_2 A Y VPWR VGND VPB VNB
Bout  Y  VGND  V = V(A, VGND) < V(VPWR, VGND) / 2 ? V(VPWR, VGND) : 0
.ends dsm_inv_2
