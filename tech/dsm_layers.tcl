# =============================================================================
# dsm_layers.tcl  Layer and rule constants of the dsm template
# =============================================================================

namespace eval dsm {
    variable const
    variable magic_type
    variable keep_out
}

# -----------------------------------------------------------------------------
# Row, site and tracks (um)
# -----------------------------------------------------------------------------

array set dsm::const {
    grid              0.005
    site_width        0.46
    row_height        5.44
    rail_width        0.96
    nwell_y           2.72
    track_x0          0.23
    track_y0          0.17
    track_pitch_x     0.46
    track_pitch_y     0.34
    pin_track_first   2
    pin_track_last    13
    pin_half          0.085
    implant_over      0.19
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

array set dsm::const {
    gate_length       0.15
    least_width       0.42
    nfet_model        sky130_fd_pr__nfet_01v8_lvt
    pfet_model        sky130_fd_pr__pfet_01v8
}

# -----------------------------------------------------------------------------
# Drawing rules used by the generators (um)
# -----------------------------------------------------------------------------

array set dsm::const {
    licon_size        0.17
    licon_space       0.17
    licon_diff_enc    0.04
    licon_diff_enc_2  0.06
    licon_tap_enc_2   0.12
    licon_gate_space  0.055
    licon_poly_enc    0.05
    licon_poly_enc_2  0.08
    npc_grow          0.10
    diff_past_gate    0.25
    poly_endcap       0.13
    li_licon_enc_2    0.08
    li_space          0.17
    mcon_size         0.17
    tap_least_area    0.0702
    nwell_pdiff_enc   0.18
    nwell_ntap_enc    0.18
    ndiff_nwell_space 0.34
}

# -----------------------------------------------------------------------------
# Magic types of the sky130A technology
# -----------------------------------------------------------------------------

array set dsm::magic_type {
    nwell     nwell
    pwell     pwell
    ndiff     ndiffusion
    pdiff     pdiffusion
    nfet      nfetlvt
    pfet      pfet
    ptap      psubdiff
    ntap      nsubdiff
    poly      poly
    ndiffc    ndiffc
    pdiffc    pdiffc
    ptapc     psubdiffcont
    ntapc     nsubdiffcont
    polyc     polycont
    li1       locali
    mcon      viali
    met1      metal1
}

# -----------------------------------------------------------------------------
# Edge keep-outs: half of each layer's spacing (um)
# -----------------------------------------------------------------------------

# A polysilicon contact grows its npc by 0.1 um, and npc spacing is 0.27 um, so
# the contact itself keeps 0.235 um from the edges.
array set dsm::keep_out {
    ndiff     0.135
    pdiff     0.135
    nfet      0.135
    pfet      0.135
    ptap      0.135
    ntap      0.135
    poly      0.105
    ndiffc    0.135
    pdiffc    0.135
    ptapc     0.135
    ntapc     0.135
    polyc     0.235
    li1       0.085
    mcon      0.095
    pwell     0.0
}
