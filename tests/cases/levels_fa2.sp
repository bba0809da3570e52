* =============================================================================
* levels_fa2.sp  Ideal dsm_fa_2 with a set level per vector
* =============================================================================

* The header of each run sets s_ABC and co_ABC in volts for each vector, named
* by A, B and CI. The stand-in reads its inputs against half the supply and
* puts out the levels of the vector it sees, so a vector that the bench never
* applies never shows its levels.
.subckt dsm_fa_2 A B CI CO S VPWR VGND VPB VNB
Bs   S   VGND  V = V(A, VGND) > V(VPWR, VGND) / 2
+      ? (V(B, VGND) > V(VPWR, VGND) / 2
+         ? (V(CI, VGND) > V(VPWR, VGND) / 2 ? s_111 : s_110)
+         : (V(CI, VGND) > V(VPWR, VGND) / 2 ? s_101 : s_100))
+      : (V(B, VGND) > V(VPWR, VGND) / 2
+         ? (V(CI, VGND) > V(VPWR, VGND) / 2 ? s_011 : s_010)
+         : (V(CI, VGND) > V(VPWR, VGND) / 2 ? s_001 : s_000))
Bco  CO  VGND  V = V(A, VGND) > V(VPWR, VGND) / 2
+      ? (V(B, VGND) > V(VPWR, VGND) / 2
+         ? (V(CI, VGND) > V(VPWR, VGND) / 2 ? co_111 : co_110)
+         : (V(CI, VGND) > V(VPWR, VGND) / 2 ? co_101 : co_100))
+      : (V(B, VGND) > V(VPWR, VGND) / 2
+         ? (V(CI, VGND) > V(VPWR, VGND) / 2 ? co_011 : co_010)
+         : (V(CI, VGND) > V(VPWR, VGND) / 2 ? co_001 : co_000))
.ends dsm_fa_2
