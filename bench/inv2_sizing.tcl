# =============================================================================
# inv2_sizing.tcl  Sizing bench driver of the dsm_inv_2 fingers
# =============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] tech dsm_layers.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck       bench/inv2_sizing.sp
    variable table      cells/dsm_inv_2/sizing.rst
    variable folder     build/sizing
    variable corners    {tt ss ff sf fs}
    variable figures    {vdd_mv vm_mv vol_mv voh_mv}
    variable start      $::dsm::const(least_width)
    variable grid       $::dsm::const(grid)
    variable step       0.06
    variable step_count 30
    variable limit_mv   10.0
    variable high_share 0.9
    variable low_share  0.1
}

# -----------------------------------------------------------------------------
# Widths
# -----------------------------------------------------------------------------

proc sizing::snap {width} {
    variable grid
    return [format %.3f [expr {round($width / $grid) * $grid}]]
}

proc sizing::step_width {index} {
    variable start
    variable step
    return [snap [expr {$start + $index * $step}]]
}

# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------

proc sizing::meets_rule {vm_mv vdd_mv limit_mv} {
    return [expr {abs($vm_mv - $vdd_mv / 2.0) <= $limit_mv}]
}

# The least width that meets the rule wins, in whatever order the pairs come.
proc sizing::choose_width {pairs vdd_mv limit_mv} {
    if {![llength $pairs]} {
        error "sizing: no width was tried"
    }
    set chosen ""
    foreach pair $pairs {
        lassign $pair wn vm_mv
        if {![meets_rule $vm_mv $vdd_mv $limit_mv]} { continue }
        if {$chosen eq "" || $wn < $chosen} {
            set chosen $wn
        }
    }
    if {$chosen eq ""} {
        error "sizing: no width puts VM within $limit_mv mV of VDD/2"
    }
    return $chosen
}

proc sizing::full_levels {vol_mv voh_mv vdd_mv} {
    variable high_share
    variable low_share
    return [expr {$voh_mv >= $high_share * $vdd_mv && $vol_mv <= $low_share * $vdd_mv}]
}

# Takes a dict of corner to figures and gives the corners without full levels.
proc sizing::failing_corners {rows} {
    set failing {}
    dict for {corner row} $rows {
        if {![full_levels [dict get $row vol_mv] [dict get $row voh_mv] [dict get $row vdd_mv]]} {
            lappend failing $corner
        }
    }
    return $failing
}

# -----------------------------------------------------------------------------
# Deck and output
# -----------------------------------------------------------------------------

# Patterns use [ \t] because \s would also match the newline.
proc sizing::replace_line {text pattern line what} {
    set line  [string map {\\ \\\\ & \\&} $line]
    set count [regsub -all -line $pattern $text $line text]
    if {$count != 1} {
        error "sizing: deck has $count $what lines, not one"
    }
    return $text
}

proc sizing::fill_deck {text library corner wn wp} {
    set text [replace_line $text {^\.lib[ \t]+[^ \t\n]+[ \t]+[^ \t\n]+[ \t]*$} ".lib $library $corner" .lib]
    set text [replace_line $text {^\.param[ \t]+wn[ \t]*=.*$} ".param wn  = $wn" "wn"]
    set text [replace_line $text {^\.param[ \t]+wp[ \t]*=.*$} ".param wp  = $wp" "wp"]
    return $text
}

# Each figure of the sizing deck is printed once.
proc sizing::parse_figures {text names} {
    if {[catch {ngspice::figures $text $names} figures]} {
        error "sizing: $figures"
    }
    dict for {name values} $figures {
        if {[llength $values] != 1} {
            error "sizing: $name printed twice"
        }
        dict set figures $name [expr {double([lindex $values 0])}]
    }
    return $figures
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

proc sizing::prepare_run {folder name text} {
    return [ngspice::prepare_run $folder $name $text]
}

# Gives a dict of deck path to figures; every failed run is listed.
proc sizing::run_decks {paths names limit} {
    if {[catch {ngspice::run_decks $paths $limit} outputs]} {
        error "sizing: $outputs"
    }
    set figures [dict create]
    set problems {}
    dict for {path output} $outputs {
        if {[catch {parse_figures $output $names} parsed]} {
            lappend problems "$path: $parsed"
        } else {
            dict set figures $path $parsed
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $figures
}

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

proc sizing::signed {value} {
    return [format %+.1f $value]
}

proc sizing::yes_no {flag} {
    return [expr {$flag ? "yes" : "no"}]
}

proc sizing::format_table {version sweep chosen wp rows} {
    variable start
    variable step
    variable step_count
    variable limit_mv
    variable corners
    set vdd_mv [dict get [lindex $sweep 0 1] vdd_mv]
    set vdd    [format %.2f [expr {$vdd_mv / 1000.0}]]
    set lines {}
    lappend lines \
        ".. =============================================================================" \
        ".. sizing.rst  dsm_inv_2 sizing table, generated by bench/inv2_sizing.tcl" \
        ".. =============================================================================" \
        "" \
        "dsm_inv_2 Sizing" \
        "================" \
        "" \
        "1. Rule" \
        "-------" \
        "" \
        "The widths of dsm_inv_2 are chosen at $vdd V and 25 C by the sizing bench" \
        "``bench/inv2_sizing.sp``, run by ``tclsh bench/inv2_sizing.tcl`` with ngspice-$version" \
        "and the combined models. The bench holds one finger pair. Both fingers of each" \
        "device share A and Y, so the pair has the switching point and levels of the cell." \
        "Wp stays at the least width, [snap $start] um. Wn starts there and rises by [format %.3f $step] um, in" \
        "at most $step_count steps, until the switching point VM lies within [format %g $limit_mv] mV of VDD/2" \
        "at tt. The first width that does so is chosen. Levels are full when VOH is at" \
        "least 0.9 VDD and VOL at most 0.1 VDD." \
        "" \
        "2. Width Sweep at tt" \
        "--------------------" \
        "" \
        "Each width tried at tt is listed below, with Wp = $wp um." \
        "" \
        "====  =======  =======  ===========  =====" \
        "Step  Wn (um)  VM (mV)  VM - VDD/2   Meets" \
        "====  =======  =======  ===========  ====="
    set index 0
    foreach pair $sweep {
        lassign $pair wn row
        set vm_mv [dict get $row vm_mv]
        set offset [expr {$vm_mv - [dict get $row vdd_mv] / 2.0}]
        set meets [meets_rule $vm_mv [dict get $row vdd_mv] $limit_mv]
        lappend lines [format "%-4d  %-7s  %-7.1f  %-11s  %s" \
            $index $wn $vm_mv "[signed $offset] mV" [yes_no $meets]]
        incr index
    }
    lappend lines \
        "====  =======  =======  ===========  =====" \
        "" \
        "3. Corners" \
        "----------" \
        "" \
        "The chosen widths, Wn = $chosen um and Wp = $wp um, give these figures at the" \
        "five process corners." \
        "" \
        "======  =======  =======  =======  ========  ========  ===========" \
        "Corner  Wn (um)  Wp (um)  VM (mV)  VOL (mV)  VOH (mV)  Full levels" \
        "======  =======  =======  =======  ========  ========  ==========="
    foreach corner $corners {
        set row [dict get $rows $corner]
        set full [full_levels [dict get $row vol_mv] [dict get $row voh_mv] [dict get $row vdd_mv]]
        lappend lines [format "%-6s  %-7s  %-7s  %-7.1f  %-8.3f  %-8.3f  %s" \
            $corner $chosen $wp [dict get $row vm_mv] [dict get $row vol_mv] \
            [dict get $row voh_mv] [yes_no $full]]
    }
    lappend lines "======  =======  =======  =======  ========  ========  ==========="
    return "[join $lines \n]\n"
}

# Reads the corner rows back from a written table.
proc sizing::read_table {text} {
    variable corners
    set rows [dict create]
    set pattern {^(\S+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(yes|no)\s*$}
    foreach line [split $text \n] {
        if {![regexp $pattern $line -> corner wn wp vm vol voh full]} { continue }
        if {$corner ni $corners} { continue }
        if {[dict exists $rows $corner]} {
            error "sizing: table has two $corner rows"
        }
        dict set rows $corner [dict create wn $wn wp $wp vm_mv $vm vol_mv $vol voh_mv $voh full $full]
    }
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            error "sizing: table has no $corner row"
        }
    }
    return $rows
}

# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

proc sizing::ngspice_version {} {
    if {[catch {exec ngspice -v} output] && ![regexp {ngspice-\S+} $output]} {
        error "sizing: ngspice -v failed: $output"
    }
    if {![regexp {ngspice-(\S+)} $output -> version]} {
        error "sizing: ngspice -v printed no version"
    }
    return $version
}

proc sizing::library {} {
    if {[catch {ngspice::model_library} path]} {
        error "sizing: $path"
    }
    return $path
}

proc sizing::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc sizing::main {} {
    variable root
    variable deck
    variable table
    variable folder
    variable corners
    variable figures
    variable step_count
    variable limit_mv
    variable start
    set started [clock milliseconds]
    cd $root
    set cores    [exec nproc]
    set version  [ngspice_version]
    set library  [library]
    set template [read_file $deck]
    set wp       [snap $start]
    set runs     0

    # stepping Wn at tt
    set sweep {}
    set pairs {}
    for {set index 0} {$index <= $step_count} {incr index} {
        set wn   [step_width $index]
        set path [prepare_run [file join $folder sweep wn_$wn] inv2_sizing.sp \
            [fill_deck $template $library tt $wn $wp]]
        set row  [dict get [run_decks [list $path] $figures 1] $path]
        incr runs
        lappend sweep [list $wn $row]
        lappend pairs [list $wn [dict get $row vm_mv]]
        puts [format "sweep  tt  Wn %s um  VM %.1f mV" $wn [dict get $row vm_mv]]
        if {[meets_rule [dict get $row vm_mv] [dict get $row vdd_mv] $limit_mv]} { break }
    }
    set chosen [choose_width $pairs [dict get $row vdd_mv] $limit_mv]

    # corners at the chosen width
    set paths {}
    foreach corner $corners {
        lappend paths [prepare_run [file join $folder $corner] inv2_sizing.sp \
            [fill_deck $template $library $corner $chosen $wp]]
    }
    set results [run_decks $paths $figures $cores]
    incr runs [llength $paths]
    set rows [dict create]
    foreach corner $corners path $paths {
        dict set rows $corner [dict get $results $path]
    }

    # table
    set channel [open $table w]
    puts -nonewline $channel [format_table $version $sweep $chosen $wp $rows]
    close $channel
    foreach corner $corners {
        set row [dict get $rows $corner]
        puts [format "corner %-2s  Wn %s  Wp %s  VM %6.1f mV  VOL %7.3f mV  VOH %7.3f mV" \
            $corner $chosen $wp [dict get $row vm_mv] [dict get $row vol_mv] [dict get $row voh_mv]]
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts "inv2_sizing: $runs ngspice runs, $seconds s wall, nproc $cores, table $table"

    set failing [failing_corners $rows]
    if {[llength $failing]} {
        error "sizing: no full levels at [join $failing {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main} message]} {
        puts stderr $message
        exit 1
    }
}
