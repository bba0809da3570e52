* =============================================================================
* levels_buf4.sp  Ideal dsm_buf_4 with a set level per vector
* =============================================================================

* The header of each run sets level_1 and level_0 in volts, named by A. The
* stand-in reads its input against half the supply and puts out the level of
* the vector it sees, so a vector that the bench never applies never shows its
* level.
.subckt dsm_buf_4 A Y VPWR VGND VPB VNB
Bout  Y  VGND  V = V(A, VGND) > V(VPWR, VGND) / 2 ? level_1 : level_0
.ends dsm_buf_4
