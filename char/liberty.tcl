# =============================================================================
# liberty.tcl  Liberty writer of the characteriser
# =============================================================================

# -----------------------------------------------------------------------------
# Parts
# -----------------------------------------------------------------------------

proc char::index_text {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# Table values, a row for each slew
proc char::table_text {table edge figure indent} {
    set rows {}
    for {set i 0} {$i < 5} {incr i} {
        set row {}
        for {set j 0} {$j < 5} {incr j} {
            if {![dict exists $table [list $edge $i $j]]} {
                error "char: the $edge table has no entry at slew $i, load $j"
            }
            lappend row [number [dict get $table [list $edge $i $j] $figure]]
        }
        lappend rows "\"[join $row {, }]\""
    }
    return "values ( \\\n$indent[join $rows ", \\\n$indent"] );"
}

proc char::power_pins {indent} {
    set lines {}
    foreach {pin type} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
        lappend lines "${indent}pg_pin ($pin) {" \
            "$indent  pg_type      : $type;" \
            "$indent  voltage_name : $pin;" \
            "$indent}"
    }
    return $lines
}

proc char::mean {values} {
    if {![llength $values]} {
        error "char: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

proc char::cell_text {cell area data tables limits} {
    set lines [list "  cell ($cell) {" "    area : [format %.4f $area];"]
    if {[dict exists $data leakage]} {
        set leakage [dict get $data leakage]
        lappend lines "    cell_leakage_power : [number [mean [dict values $leakage]]];"
    }
    lappend lines {*}[power_pins "    "]
    if {[dict exists $data leakage]} {
        dict for {condition value} $leakage {
            if {$condition eq ""} { continue }
            lappend lines "    leakage_power () {" \
                "      when  : \"$condition\";" \
                "      value : [number $value];" \
                "    }"
        }
    }

    foreach pin [cell_inputs $cell] {
        set capacitance [dict get $data capacitance $pin]
        lappend lines "    pin ($pin) {" \
            "      direction          : input;" \
            "      capacitance        : [number [dict get $capacitance mean]];" \
            "      rise_capacitance   : [number [dict get $capacitance rise]];" \
            "      fall_capacitance   : [number [dict get $capacitance fall]];" \
            "      related_power_pin  : VPWR;" \
            "      related_ground_pin : VGND;" \
            "    }"
    }

    foreach output [cell_outputs $cell] {
        set timed [dict filter $tables script {arc table} {expr {[lindex $arc 1] eq $output}}]
        lappend lines "    pin ($output) {" \
            "      direction          : output;" \
            "      function           : \"[cell_function $cell $output]\";"
        if {[dict size $timed]} {
            lappend lines \
                "      max_capacitance    : [number [dict get $limits capacitance]];" \
                "      max_transition     : [number [dict get $limits transition]];"
        }
        lappend lines \
            "      related_power_pin  : VPWR;" \
            "      related_ground_pin : VGND;"
        set indent "          "
        dict for {arc table} $timed {
            set pin [lindex $arc 0]
            lappend lines "      timing () {" \
                "        related_pin  : \"$pin\";" \
                "        timing_sense : [timing_sense [arc_cases $cell $pin $output]];" \
                "        timing_type  : combinational;"
            foreach {group edge figure} {
                cell_rise       rise delay
                rise_transition rise slew
                cell_fall       fall delay
                fall_transition fall slew
            } {
                lappend lines "        $group (dsm_delay) {" \
                    "          [table_text $table $edge $figure $indent]" \
                    "        }"
            }
            lappend lines "      }" \
                "      internal_power () {" \
                "        related_pin : \"$pin\";"
            foreach {group edge} {rise_power rise fall_power fall} {
                lappend lines "        $group (dsm_energy) {" \
                    "          [table_text $table $edge energy $indent]" \
                    "        }"
            }
            lappend lines "      }"
        }
        lappend lines "    }"
    }
    lappend lines "  }"
    return $lines
}

# -----------------------------------------------------------------------------
# Library
# -----------------------------------------------------------------------------

# Liberty of one corner
proc char::liberty_text {corner slews loads cells areas data tables notes} {
    set name    dsm_[dict get $corner name]
    set vdd     [dict get $corner vdd]
    set limits  [dict create capacitance [lindex $loads end] transition [expr {[lindex $slews end] * 1e9}]]
    set lines [list \
        "/* =============================================================================" \
        " * $name.lib  dsm Liberty, written by char/characterise.tcl" \
        " * =============================================================================" \
        " *"]
    foreach note $notes {
        lappend lines [string trimright " * $note"]
    }
    lappend lines " */" "" "library ($name) {" \
        "  delay_model                   : table_lookup;" \
        "  time_unit                     : \"1ns\";" \
        "  voltage_unit                  : \"1V\";" \
        "  current_unit                  : \"1uA\";" \
        "  pulling_resistance_unit       : \"1kohm\";" \
        "  leakage_power_unit            : \"1pW\";" \
        "  capacitive_load_unit (1, ff);" \
        "  input_threshold_pct_rise      : 50;" \
        "  input_threshold_pct_fall      : 50;" \
        "  output_threshold_pct_rise     : 50;" \
        "  output_threshold_pct_fall     : 50;" \
        "  slew_lower_threshold_pct_rise : [expr {round($::char::slew_low * 100)}];" \
        "  slew_upper_threshold_pct_rise : [expr {round($::char::slew_high * 100)}];" \
        "  slew_lower_threshold_pct_fall : [expr {round($::char::slew_low * 100)}];" \
        "  slew_upper_threshold_pct_fall : [expr {round($::char::slew_high * 100)}];" \
        "  slew_derate_from_library      : 1.0;" \
        "  nom_process                   : 1.0;" \
        "  nom_temperature               : [dict get $corner temp];" \
        "  nom_voltage                   : $vdd;" \
        "  default_max_transition        : [number [dict get $limits transition]];" \
        "  default_operating_conditions  : [dict get $corner name];" \
        "" \
        "  operating_conditions ([dict get $corner name]) {" \
        "    process     : 1.0;" \
        "    temperature : [dict get $corner temp];" \
        "    voltage     : $vdd;" \
        "  }" \
        "" \
        "  voltage_map (VPWR, $vdd);" \
        "  voltage_map (VGND, 0.0);" \
        "  voltage_map (VPB, $vdd);" \
        "  voltage_map (VNB, 0.0);" \
        ""
    set slew_ns [lmap slew $slews {expr {$slew * 1e9}}]
    foreach {kind template variable} {
        lu_table_template  dsm_delay  input_net_transition
        power_lut_template dsm_energy input_transition_time
    } {
        lappend lines "  $kind ($template) {" \
            "    variable_1 : $variable;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 ([index_text $slew_ns]);" \
            "    index_2 ([index_text $loads]);" \
            "  }" ""
    }
    foreach cell $cells {
        set cell_data   [expr {[dict exists $data $cell] ? [dict get $data $cell] : {}}]
        set cell_tables [expr {[dict exists $tables $cell] ? [dict get $tables $cell] : {}}]
        lappend lines {*}[cell_text $cell [dict get $areas $cell] $cell_data $cell_tables $limits] ""
    }
    lappend lines "}"
    return "[join $lines \n]\n"
}
