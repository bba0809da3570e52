# =============================================================================
# verilog.tcl  Verilog model writer of the characteriser
# =============================================================================

namespace eval char {
    # Reference slew and four dsm_inv_2 inputs
    variable specify_point {2 2}

    variable descriptions {
        dsm_inv_2   "drive-2 inverter"
        dsm_tap_1   "well tap, no logic"
        dsm_tie_1   "tie high and low"
        dsm_xnor2_2 "pass-transistor XNOR"
        dsm_and2_2  "pass-transistor AND"
        dsm_fill_1  "filler, no logic"
        dsm_buf_4   "drive-4 buffer"
        dsm_xor2_2  "XNOR core and output inverter XOR"
        dsm_fa_2    "pass-transistor full adder"
    }
}

# Delays as the Liberty prints them
proc char::specify_delays {table} {
    variable specify_point
    lassign $specify_point i j
    set delays {}
    foreach edge {rise fall} {
        if {![dict exists $table [list $edge $i $j]]} {
            error "char: no $edge entry at the specify point $i $j"
        }
        lappend delays [number [dict get $table [list $edge $i $j] delay]]
    }
    return $delays
}

# Model of one cell
proc char::verilog_text {cell tables} {
    variable descriptions
    set outputs [cell_outputs $cell]
    set inputs  [cell_inputs $cell]
    set lines [list \
        "// =============================================================================" \
        "// $cell.v  Model of the [dict get $descriptions $cell], by char/characterise.tcl" \
        "// =============================================================================" \
        "" \
        "`timescale 1ns / 1ps" \
        "" \
        "`celldefine" \
        "module $cell ([join [concat $outputs $inputs] {, }]);"]
    foreach output $outputs { lappend lines "  output $output;" }
    foreach input $inputs   { lappend lines "  input  $input;" }
    if {[llength $outputs]} { lappend lines "" }
    foreach output $outputs {
        set function [cell_function $cell $output]
        switch -regexp -- $function {
            {^[01]$}  { lappend lines "  assign $output = 1'b$function;" }
            default   { lappend lines "  assign $output = [string map {! ~} $function];" }
        }
    }
    if {[dict size $tables]} {
        lappend lines "" "  specify"
        dict for {arc table} $tables {
            lassign $arc pin output
            lassign [specify_delays $table] rise fall
            lappend lines "    ($pin => $output) = ($rise, $fall);"
        }
        lappend lines "  endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}
