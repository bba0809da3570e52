* =============================================================================
* levels_xor2.sp  Ideal dsm_xor2_2 with a set level per vector
* =============================================================================

* The header of each run sets level_11, level_10, level_00 and level_01 in
* volts, named by A then B. The stand-in reads its inputs against half the
* supply and puts out the level of the vector it sees, so a vector that the
* bench never applies never shows its level.
.subckt dsm_xor2_2 A B Y VPWR VGND VPB VNB
Bout  Y  VGND  V = V(A, VGND) > V(VPWR, VGND) / 2
+                ? (V(B, VGND) > V(VPWR, VGND) / 2 ? level_11 : level_10)
+                : (V(B, VGND) > V(VPWR, VGND) / 2 ? level_01 : level_00)
.ends dsm_xor2_2
