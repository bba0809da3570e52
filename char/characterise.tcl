# =============================================================================
# characterise.tcl  Liberty and Verilog of the dsm cells from ngspice
# =============================================================================

set char_folder [file dirname [file normalize [info script]]]
source [file join [file dirname $char_folder] bench ngspice.tcl]
source [file join [file dirname $char_folder] bench limits.tcl]
source [file join [file dirname $char_folder] bench rst.tcl]
foreach part {library deck run drive liberty verilog figures} {
    source [file join $char_folder $part.tcl]
}
unset char_folder part

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

proc char::lef_area {cell} {
    variable root
    set path [file join $root cells $cell $cell.lef]
    if {![file readable $path]} {
        error "char: no LEF $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "char: $path has no SIZE"
    }
    return [expr {$width * $height}]
}

proc char::ngspice_version {} {
    catch {exec ngspice -v} output
    if {![regexp {ngspice-(\S+)} $output -> version]} {
        error "char: ngspice -v printed no version"
    }
    return $version
}

proc char::typical_corner {corners} {
    foreach corner $corners {
        if {[dict get $corner process] eq "tt"} { return $corner }
    }
    error "char: no typical corner"
}

# -----------------------------------------------------------------------------
# Header notes
# -----------------------------------------------------------------------------

proc char::notes {corner reference loads unit heaviest version first} {
    variable heaviest_net
    variable slew_margin
    variable window_delays
    variable window_growth
    variable window_rounds
    variable settle_share
    variable steps
    variable gmin
    variable fanout
    set name [dict get $corner name]
    set ns   [expr {1e9}]
    return [list \
        "Written by make lib (tclsh char/characterise.tcl) with ngspice-$version. Do not" \
        "edit: a change comes from the characteriser or the cells." \
        "" \
        "Decks" \
        "  netlists      build/extracted/CELL.spice, written by signoff extract" \
        "  models        \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section [dict get $corner process]" \
        "  conditions    VDD [dict get $corner vdd] V on VPWR and VPB, VGND and VNB at 0 V, [dict get $corner temp] C" \
        "  options       gmin $gmin, one thread, transient step of 1/$steps of the window" \
        "  input         straight ramp from rail to rail, full swing in slew / 0.6" \
        "  thresholds    delay at 50 %, slew from 20 % to 80 % of VDD" \
        "  load          a capacitor to ground on the output, other outputs at the middle load" \
        "  side states   every state of the other inputs; each entry is the slowest" \
        "  window        ramp + $window_delays x (1 + load / middle load) x the reference delay;" \
        "                an output that has not settled within [expr {round($settle_share * 100)}] % of VDD of its final" \
        "                level is run again with a window $window_growth times longer, at most $window_rounds times" \
        "  energy        supply energy of one output edge, less leakage and the CV2 of" \
        "                every load that the supply charges" \
        "  leakage       operating point of every input state, at gmin $gmin" \
        "  capacitance   input charge over VDD for a ramp at the reference slew, with" \
        "                every output loaded by $fanout dsm_inv_2 inputs; the greatest over side states" \
        "" \
        "Index" \
        "  reference     a chain of dsm_inv_2 with a fan-out of $fanout gives a slew of" \
        "                [number [expr {[dict get $reference slew] * $ns}]] ns and a delay of [number [expr {[dict get $reference delay] * $ns}]] ns at $name" \
        "  loads         geometric, [number [lindex $loads 2]] fF in the middle ($fanout dsm_inv_2 inputs of" \
        "                [number $unit] fF at the typical corner), ratio at least 2 and the top" \
        "                at least the heaviest net, [number $heaviest] fF" \
        "  heaviest net  [heaviest_text]," \
        "                and [dict get $heaviest_net wire_margin] x [dict get $heaviest_net wire_ff] fF of wire" \
        "  slews         geometric, the reference slew in the middle and the top at first" \
        "                [number [dict get $first limit]] x $slew_margin x [number [expr {[dict get $first inverter] * $ns}]] ns = [number [expr {[dict get $first top] * $ns}]] ns, the drive limit of the" \
        "                weakest drive, a margin for the input slew and the slower dsm_inv_2" \
        "                edge at the reference slew and the top load. The top is raised" \
        "                while the slowest output slew at the largest load is above it" \
        "  limits        max_capacitance and max_transition are the table edges" \
        "" \
        "Units: ns, fF, fJ for energy per transition, pW."]
}

proc char::heaviest_text {} {
    variable heaviest_net
    set parts {}
    foreach sink [dict get $heaviest_net sinks] {
        lassign $sink cell pin count
        if {$cell eq "*"} {
            lappend parts "$count x the largest input of the library"
        } elseif {$pin eq "*"} {
            lappend parts "$count x the largest $cell input"
        } else {
            lappend parts "$count x $cell $pin"
        }
    }
    return [join $parts ", "]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc char::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Greatest drive limit of the timed cells, that of the weakest drive
proc char::library_limit {names} {
    set limit 0.0
    foreach cell $names {
        if {[llength [arcs_of $cell]]} {
            set limit [expr {max($limit, [drive_limit $cell])}]
        }
    }
    if {$limit <= 0} {
        error "char: no timed cell to take a drive limit from"
    }
    return $limit
}

proc char::round_arcs {base names references loads round corners slews} {
    return [arc_stage [file join $base round_$round] $names $corners $references $slews $loads]
}

proc char::main {} {
    variable root
    variable cells
    variable unit_cell
    variable unit_pin
    variable specify_point
    variable slopes
    set started [clock milliseconds]
    set base    [file join $root build char]
    file delete -force $base

    set corners  [corners [file join $root signoff dsm.limits.toml]]
    set typical  [typical_corner $corners]
    set names    [dict keys $cells]
    set version  [ngspice_version]
    set areas    [dict create]
    foreach cell $names { dict set areas $cell [lef_area $cell] }

    # reference chain, then pins and leakage
    set references [reference_stage $base $corners]
    set pins [pin_stage $base $names $corners $references]

    # index
    set capacitances [dict create]
    dict for {place figures} $pins {
        lassign [split $place ,] cell corner_name
        if {$corner_name ne [dict get $typical name]} { continue }
        dict for {pin values} [dict get $figures capacitance] {
            dict set capacitances $cell,$pin [dict get $values mean]
        }
    }
    set unit     [dict get $capacitances $unit_cell,$unit_pin]
    set heaviest [heaviest_load $capacitances]
    set loads    [load_index $unit $heaviest]

    # first slew top from the reference inverter at the top load
    set limit     [library_limit $names]
    set top_slews [top_stage $base $corners $references $loads]
    set slews     [dict create]
    set firsts    [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set top  [first_top "reference top load at $name" [dict get $top_slews $name] $limit]
        set inverter [tcl::mathfunc::max {*}[dict values [dict get $top_slews $name]]]
        dict set firsts $name [dict create limit $limit top $top inverter $inverter]
        puts [format "char: %s first slew top %.4g x %.4g x %.5g ns = %.5g ns" $name \
            $limit $char::slew_margin [expr {$inverter * 1e9}] [expr {$top * 1e9}]]
        dict set slews $name [slew_index [dict get $references $name slew] $top]
    }

    # arcs, raising the slew top while an edge at the top load is slower
    lassign [arc_rounds $corners $references $slews \
        [list char::round_arcs $base $names $references $loads]] tables slews round
    puts "char: $round [expr {$round == 1 ? "round" : "rounds"}] of arcs"

    # Liberty of each corner and Verilog from the typical tables
    set figures [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set data [dict create]
        set corner_tables [dict create]
        foreach cell $names {
            if {[dict exists $pins $cell,$name]} { dict set data $cell [dict get $pins $cell,$name] }
            if {[dict exists $tables $cell,$name]} { dict set corner_tables $cell [dict get $tables $cell,$name] }
        }
        set notes [notes $corner [dict get $references $name] $loads $unit $heaviest $version \
            [dict get $firsts $name]]
        set path [file join $root build lib dsm_$name.lib]
        write_file $path [liberty_text $corner [dict get $slews $name] $loads $names $areas $data $corner_tables $notes]
        puts "char: wrote [file join build lib dsm_$name.lib]"

        # datasheet rows of the timed cells
        set limits [dict create capacitance [lindex $loads end] \
            transition [expr {[lindex [dict get $slews $name] end] * 1e9}]]
        dict for {cell cell_tables} $corner_tables {
            dict lappend figures $cell [figure_rows $cell [dict get $data $cell] $cell_tables \
                $limits [expr {[lindex [dict get $slews $name] [lindex $specify_point 0]] * 1e9}]]
        }
    }
    # drive ratios of section 3.4
    set drive_rows [drive_ratios $slopes]
    write_file [file join $root build figures dsm_drive.rst] [drive_text $drive_rows]
    dict for {cell row} [drive_worst $drive_rows] {
        puts [format "char: %-12s worst drive ratio %.3f (%s %s at %s), limit %.3f%s" $cell \
            [dict get $row ratio] [join [dict get $row arc] { to }] [dict get $row edge] \
            [dict get $row corner] [dict get $row limit] [expr {[drive_meets $row] ? "" : ", missed"}]]
    }

    set corner_names [lmap corner $corners {dict get $corner name}]
    dict for {cell rows} $figures {
        write_file [file join $root build figures ${cell}_figures.rst] \
            [figures_text $cell $corner_names $rows]
    }
    foreach cell $names {
        set cell_tables [expr {[dict exists $tables $cell,[dict get $typical name]] ? [dict get $tables $cell,[dict get $typical name]] : {}}]
        write_file [file join $root build verilog $cell.v] [verilog_text $cell $cell_tables]
    }
    puts "char: wrote [llength $names] Verilog models to build/verilog"
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts "char: $ngspice::runs ngspice runs, $seconds s wall, nproc [cores]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main} message]} {
        puts stderr $message
        exit 1
    }
}
