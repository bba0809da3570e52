.. =============================================================================
.. dsm_drive.rst  Drive ratios of the dsm cells, by char/characterise.tcl
.. =============================================================================

.. table-start

===========  ========  ====  ======  =====  =====  =====
Cell         Arc       Edge  Corner  Ratio  Limit  Meets
===========  ========  ====  ======  =====  =====  =====
dsm_inv_2    A to Y    rise  tt      1.000  1.250  yes
dsm_inv_2    A to Y    fall  tt      1.000  1.250  yes
dsm_inv_2    A to Y    rise  ss      1.000  1.250  yes
dsm_inv_2    A to Y    fall  ss      1.000  1.250  yes
dsm_xnor2_2  A to Y    rise  tt      0.773  1.250  yes
dsm_xnor2_2  A to Y    fall  tt      1.137  1.250  yes
dsm_xnor2_2  B to Y    rise  tt      0.728  1.250  yes
dsm_xnor2_2  B to Y    fall  tt      1.118  1.250  yes
dsm_xnor2_2  A to Y    rise  ss      0.764  1.250  yes
dsm_xnor2_2  A to Y    fall  ss      1.062  1.250  yes
dsm_xnor2_2  B to Y    rise  ss      0.724  1.250  yes
dsm_xnor2_2  B to Y    fall  ss      1.043  1.250  yes
dsm_and2_2   A to Y    rise  tt      0.959  1.250  yes
dsm_and2_2   A to Y    fall  tt      1.176  1.250  yes
dsm_and2_2   B to Y    rise  tt      0.966  1.250  yes
dsm_and2_2   B to Y    fall  tt      1.126  1.250  yes
dsm_and2_2   A to Y    rise  ss      0.712  1.250  yes
dsm_and2_2   A to Y    fall  ss      1.196  1.250  yes
dsm_and2_2   B to Y    rise  ss      0.718  1.250  yes
dsm_and2_2   B to Y    fall  ss      1.162  1.250  yes
dsm_buf_4    A to Y    rise  tt      0.501  0.625  yes
dsm_buf_4    A to Y    fall  tt      0.584  0.625  yes
dsm_buf_4    A to Y    rise  ss      0.501  0.625  yes
dsm_buf_4    A to Y    fall  ss      0.527  0.625  yes
dsm_xor2_2   A to Y    rise  tt      1.000  1.250  yes
dsm_xor2_2   A to Y    fall  tt      1.171  1.250  yes
dsm_xor2_2   B to Y    rise  tt      1.001  1.250  yes
dsm_xor2_2   B to Y    fall  tt      1.171  1.250  yes
dsm_xor2_2   A to Y    rise  ss      1.000  1.250  yes
dsm_xor2_2   A to Y    fall  ss      1.109  1.250  yes
dsm_xor2_2   B to Y    rise  ss      1.001  1.250  yes
dsm_xor2_2   B to Y    fall  ss      1.109  1.250  yes
dsm_fa_2     A to S    rise  tt      1.000  1.250  yes
dsm_fa_2     A to S    fall  tt      1.193  1.250  yes
dsm_fa_2     B to S    rise  tt      1.000  1.250  yes
dsm_fa_2     B to S    fall  tt      1.191  1.250  yes
dsm_fa_2     CI to S   rise  tt      1.000  1.250  yes
dsm_fa_2     CI to S   fall  tt      1.191  1.250  yes
dsm_fa_2     A to CO   rise  tt      1.001  1.250  yes
dsm_fa_2     A to CO   fall  tt      1.412  1.250  no
dsm_fa_2     B to CO   rise  tt      1.000  1.250  yes
dsm_fa_2     B to CO   fall  tt      1.209  1.250  yes
dsm_fa_2     CI to CO  rise  tt      1.000  1.250  yes
dsm_fa_2     CI to CO  fall  tt      1.207  1.250  yes
dsm_fa_2     A to S    rise  ss      1.001  1.250  yes
dsm_fa_2     A to S    fall  ss      1.124  1.250  yes
dsm_fa_2     B to S    rise  ss      1.000  1.250  yes
dsm_fa_2     B to S    fall  ss      1.124  1.250  yes
dsm_fa_2     CI to S   rise  ss      1.000  1.250  yes
dsm_fa_2     CI to S   fall  ss      1.123  1.250  yes
dsm_fa_2     A to CO   rise  ss      1.001  1.250  yes
dsm_fa_2     A to CO   fall  ss      1.135  1.250  yes
dsm_fa_2     B to CO   rise  ss      1.000  1.250  yes
dsm_fa_2     B to CO   fall  ss      1.143  1.250  yes
dsm_fa_2     CI to CO  rise  ss      1.000  1.250  yes
dsm_fa_2     CI to CO  fall  ss      1.134  1.250  yes
===========  ========  ====  ======  =====  =====  =====

.. table-end
