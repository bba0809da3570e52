* =============================================================================
* drive_reference.sp  Reference slew chain and dsm_inv_2 of the drive decks
* =============================================================================

* A drive deck sets vdd, half and ramp, includes the extracted dsm_inv_2, and
* drives the cells of its cases from node in. The loads of 8 and 16 dsm_inv_2
* inputs lie near the top of the load index, and every case carries the same.
.subckt fanout a vpwr vgnd
X1    a   y1  vpwr  vgnd  vpwr  vgnd  dsm_inv_2
X2    a   y2  vpwr  vgnd  vpwr  vgnd  dsm_inv_2
X3    a   y3  vpwr  vgnd  vpwr  vgnd  dsm_inv_2
.ends fanout

* -----------------------------------------------------------------------------
* Reference slew
* -----------------------------------------------------------------------------

* Four dsm_inv_2 stages from an ideal step, each with a fan-out of four, so
* that the last has the slew of a long chain
Vpwr   vpwr    0  {vdd}
Vmid   mid     0  {vdd / 2}
Vlow   low     0  {vdd / 5}
Vhigh  high    0  {vdd * 4 / 5}
Vstep  step    0  pulse(0 {vdd} 1n 1n 1n {half} {2 * half})
Xc1    step    c1  vpwr  0  vpwr  0  dsm_inv_2
Xc1l   c1      vpwr  0  fanout
Xc2    c1      c2  vpwr  0  vpwr  0  dsm_inv_2
Xc2l   c2      vpwr  0  fanout
Xc3    c2      c3  vpwr  0  vpwr  0  dsm_inv_2
Xc3l   c3      vpwr  0  fanout
Xc4    c3      c4  vpwr  0  vpwr  0  dsm_inv_2
Xc4l   c4      vpwr  0  fanout

* -----------------------------------------------------------------------------
* Input ramp and reference
* -----------------------------------------------------------------------------

Vin    in      0  pulse(0 {vdd} 1n {ramp} {ramp} {half} {2 * half})
Xref1  in      out1_ref  vpwr  0  vpwr  0  dsm_inv_2
Xref2  in      out2_ref  vpwr  0  vpwr  0  dsm_inv_2
Cref1  out1_ref  0  35.589f
Cref2  out2_ref  0  71.178f
