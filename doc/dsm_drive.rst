.. =============================================================================
.. dsm_drive.rst  Drive ratios of the dsm cells, by char/characterise.tcl
.. =============================================================================

.. table-start

===========  ======  ====  ======  =====  =====  =====
Cell         Arc     Edge  Corner  Ratio  Limit  Meets
===========  ======  ====  ======  =====  =====  =====
dsm_inv_2    A to Y  rise  tt      1.000  1.250  yes
dsm_inv_2    A to Y  fall  tt      1.000  1.250  yes
dsm_inv_2    A to Y  rise  ss      1.000  1.250  yes
dsm_inv_2    A to Y  fall  ss      1.000  1.250  yes
dsm_xnor2_2  A to Y  rise  tt      0.771  1.250  yes
dsm_xnor2_2  A to Y  fall  tt      1.139  1.250  yes
dsm_xnor2_2  B to Y  rise  tt      0.729  1.250  yes
dsm_xnor2_2  B to Y  fall  tt      1.118  1.250  yes
dsm_xnor2_2  A to Y  rise  ss      0.762  1.250  yes
dsm_xnor2_2  A to Y  fall  ss      1.062  1.250  yes
dsm_xnor2_2  B to Y  rise  ss      0.724  1.250  yes
dsm_xnor2_2  B to Y  fall  ss      1.044  1.250  yes
dsm_and2_2   A to Y  rise  tt      0.959  1.250  yes
dsm_and2_2   A to Y  fall  tt      1.176  1.250  yes
dsm_and2_2   B to Y  rise  tt      0.966  1.250  yes
dsm_and2_2   B to Y  fall  tt      1.123  1.250  yes
dsm_and2_2   A to Y  rise  ss      0.712  1.250  yes
dsm_and2_2   A to Y  fall  ss      1.197  1.250  yes
dsm_and2_2   B to Y  rise  ss      0.718  1.250  yes
dsm_and2_2   B to Y  fall  ss      1.160  1.250  yes
dsm_buf_4    A to Y  rise  tt      0.501  0.625  yes
dsm_buf_4    A to Y  fall  tt      0.579  0.625  yes
dsm_buf_4    A to Y  rise  ss      0.501  0.625  yes
dsm_buf_4    A to Y  fall  ss      0.525  0.625  yes
dsm_xor2_2   A to Y  rise  tt      1.000  1.250  yes
dsm_xor2_2   A to Y  fall  tt      1.164  1.250  yes
dsm_xor2_2   B to Y  rise  tt      1.001  1.250  yes
dsm_xor2_2   B to Y  fall  tt      1.164  1.250  yes
dsm_xor2_2   A to Y  rise  ss      1.000  1.250  yes
dsm_xor2_2   A to Y  fall  ss      1.105  1.250  yes
dsm_xor2_2   B to Y  rise  ss      1.001  1.250  yes
dsm_xor2_2   B to Y  fall  ss      1.104  1.250  yes
===========  ======  ====  ======  =====  =====  =====

.. table-end
