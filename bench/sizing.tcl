# =============================================================================
# sizing.tcl  Sizing driver of the dsm cells
# =============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] tech dsm_layers.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] rst.tcl]

namespace eval sizing {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable folder     build/sizing
    variable corners    {tt ss ff sf fs}
    variable start      $::dsm::const(least_width)
    variable grid       $::dsm::const(grid)
    variable step       0.06
    variable step_count 30
    variable cells      [dict create]
}

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

# Bounds that every cell held to full swing shares
namespace eval sizing {
    variable swing_bounds {
        figures        {vdd_mv high_mv low_mv swing_pct}
        rule           {$swing_pct >= 90.0}
        rule_corners   {tt ss ff sf fs}
        rule_text      "keeps the swing at 90 % or more"
        full           {$swing_pct >= 90.0}
        sweep_columns  {
            {"Swing (%)" {$swing_pct} "%.2f"}
        }
        corner_columns {
            {"High (mV)" {$high_mv}   "%.1f"}
            {"Low (mV)"  {$low_mv}    "%.3f"}
            {"Swing (%)" {$swing_pct} "%.2f"}
        }
    }
}

proc sizing::swing_cell {name spec} {
    variable swing_bounds
    cell $name [dict merge $swing_bounds $spec]
}

# Each bench/*_sizing.tcl calls this with its cell's deck and bounds.
proc sizing::cell {name spec} {
    variable cells
    if {[dict exists $cells $name]} {
        error "sizing: $name is named by two sizing benches"
    }
    foreach key {deck table swept names fixed figures rule rule_corners rule_text full
                 full_text sweep_columns corner_columns devices layout words} {
        if {![dict exists $spec $key]} {
            error "sizing: $name has no '$key'"
        }
    }
    if {[dict exists $spec drive]} {
        foreach key {deck corners bound text} {
            if {![dict exists $spec drive $key]} {
                error "sizing: $name has a drive bench without '$key'"
            }
        }
    }
    set swept [dict get $spec swept]
    if {[llength $swept] != 1} {
        error "sizing: $name sweeps '$swept', not one parameter"
    }
    foreach parameter [concat $swept [dict keys [dict get $spec fixed]]] {
        if {![dict exists $spec names $parameter]} {
            error "sizing: $name gives no name to $parameter"
        }
    }
    dict set cells $name $spec
}

proc sizing::load_cells {} {
    variable root
    variable cells
    set cells [dict create]
    foreach path [lsort [glob -nocomplain -directory [file join $root bench] *_sizing.tcl]] {
        source $path
    }
    if {![dict size $cells]} {
        error "sizing: no bench/*_sizing.tcl names a cell"
    }
    return [dict keys $cells]
}

proc sizing::drive {name key} {
    variable cells
    if {![dict exists $cells $name drive]} {
        return {}
    }
    if {$key eq "rule"} {
        set bound [dict get $cells $name drive bound]
        return "\$rise_ratio <= $bound && \$fall_ratio <= $bound"
    }
    return [dict get $cells $name drive $key]
}

proc sizing::spec {name key} {
    variable cells
    if {![dict exists $cells $name]} {
        error "sizing: no sizing bench names $name"
    }
    return [dict get $cells $name $key]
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

proc sizing::widths {} {
    variable step_count
    set widths {}
    for {set index 0} {$index <= $step_count} {incr index} {
        lappend widths [step_width $index]
    }
    return $widths
}

# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------

# A bound is a Tcl expression over the figures of one point.
proc sizing::holds {expression row} {
    dict with row {}
    if {[catch {expr $expression} result]} {
        error "sizing: bound '$expression' cannot be read: $result"
    }
    return [expr {$result ? 1 : 0}]
}

# Gives the index of the least width that meets the rule at every rule corner,
# whatever the order of the widths. The drive rule is read from the sweeps'
# own drive figures, or, where a search ran, from the widths that it ran, and
# a width that it did not run does not meet.
proc sizing::choose {name sweeps {searched {}}} {
    set rule    [spec $name rule]
    set corners [spec $name rule_corners]
    set chosen ""
    foreach corner $corners {
        if {![dict exists $sweeps $corner]} {
            error "sizing: $name has no sweep at $corner"
        }
    }
    set points [dict get $sweeps [lindex $corners 0]]
    if {![llength $points]} {
        error "sizing: $name: no width was tried"
    }
    for {set index 0} {$index < [llength $points]} {incr index} {
        set width [lindex $points $index 0]
        set meets 1
        foreach corner $corners {
            set pair [lindex [dict get $sweeps $corner] $index]
            if {[lindex $pair 0] != $width} {
                error "sizing: $name: the sweeps at [lindex $corners 0] and $corner differ in width"
            }
            set meets [expr {$meets && [holds $rule [lindex $pair 1]]}]
        }
        set meets [expr {$meets && [drive_holds $name $sweeps $index $searched]}]
        if {$meets && ($chosen eq "" || $width < [lindex $points $chosen 0])} {
            set chosen $index
        }
    }
    if {$chosen eq ""} {
        set widths [lsort -real [lmap pair $points {lindex $pair 0}]]
        set words "the rule that [spec $name rule_text] at [join $corners {, }]"
        if {[llength [drive $name corners]]} {
            append words " and [drive $name text] at [join [drive $name corners] {, }]"
        }
        error "sizing: $name: no [label $name [spec $name swept]] from [lindex $widths 0] to\
               [lindex $widths end] um meets $words"
    }
    return $chosen
}

# The drive rule at every drive corner, for the width of one index
proc sizing::drive_holds {name sweeps index {searched {}}} {
    set width [lindex [dict get $sweeps [lindex [spec $name rule_corners] 0]] $index 0]
    foreach corner [drive $name corners] {
        if {[dict size $searched]} {
            if {![dict exists $searched $corner]} {
                error "sizing: $name has no drive search at $corner"
            }
            set key [format %.3f $width]
            if {![dict exists $searched $corner $key]
                    || ![holds [drive $name rule] [dict get $searched $corner $key]]} {
                return 0
            }
            continue
        }
        if {![dict exists $sweeps $corner]} {
            error "sizing: $name has no sweep at $corner"
        }
        set pair [lindex [dict get $sweeps $corner] $index]
        if {[lindex $pair 0] != $width} {
            error "sizing: $name: the sweeps differ in width at $corner"
        }
        if {![holds [drive $name rule] [lindex $pair 1]]} {
            return 0
        }
    }
    return 1
}

proc sizing::failing_corners {name rows} {
    set failing {}
    dict for {corner row} $rows {
        if {![holds [spec $name full] $row]} {
            lappend failing $corner
        }
    }
    return $failing
}

# -----------------------------------------------------------------------------
# Drive search
# -----------------------------------------------------------------------------

# A drive run takes a transient a width, so each drive corner scans upward
# from a start width and stops at the first width within the bound. The scan
# assumes nothing of the shape of the ratios, which rise again at wide
# widths. The drive corners run in rounds: a corner that stopped below the
# least width that the other corners and the levels rule allow scans on from
# there, until every drive corner meets at one width.

# Checks the points of one scan from start. Gives 1 if the last width met.
proc sizing::scan_met {widths start rule points} {
    if {![llength $points]} {
        error "sizing: the drive run printed no width"
    }
    set index $start
    set last [expr {[llength $points] - 1}]
    foreach point $points {
        lassign $point width row
        if {$index >= [llength $widths]} {
            error "sizing: the drive run went on past the greatest width, to $width um"
        }
        if {abs($width - [lindex $widths $index]) > 1e-9} {
            error "sizing: the drive run ran $width um where the scan needs [lindex $widths $index] um"
        }
        set met [holds $rule $row]
        if {$met && $index - $start < $last} {
            error "sizing: the drive run went on past $width um, which is within the bound"
        }
        incr index
    }
    if {!$met && $index < [llength $widths]} {
        error "sizing: the drive run stopped at [lindex $points end 0] um, which is past the bound"
    }
    return $met
}

# The levels rule at every rule corner, for the width of one index
proc sizing::levels_hold {name sweeps index} {
    set first [lindex [spec $name rule_corners] 0]
    foreach corner [spec $name rule_corners] {
        if {![dict exists $sweeps $corner]} {
            error "sizing: $name has no sweep at $corner"
        }
        set pair [lindex [dict get $sweeps $corner] $index]
        if {[lindex $pair 0] != [lindex [dict get $sweeps $first] $index 0]} {
            error "sizing: $name: the sweeps at $first and $corner differ in width"
        }
        if {![holds [spec $name rule] [lindex $pair 1]]} {
            return 0
        }
    }
    return 1
}

# first gives the scans of round 0, and run_scans those of each later round
# from a dict of cell to corner to start index. Both are cell to corner to
# points. Gives cell to corner to every point run, in order.
proc sizing::drive_search {names widths sweeps first run_scans} {
    set starts [dict create]
    foreach name $names {
        foreach corner [drive $name corners] {
            dict set starts $name $corner 0
        }
    }
    set evaluated [dict create]
    set scans $first
    for {set round 0} {[dict size $starts]} {incr round} {
        if {$round > 0} {
            set scans [{*}$run_scans $starts]
        }
        set next [dict create]
        dict for {name corners} $starts {
            set stop 0
            dict for {corner start} $corners {
                if {![dict exists $scans $name $corner]} {
                    error "sizing: $name has no drive scan at $corner"
                }
                set points [dict get $scans $name $corner]
                if {[catch {scan_met $widths $start [drive $name rule] $points} met]} {
                    error "sizing: $name at $corner ([drive $name deck]): $met"
                }
                if {!$met} {
                    error "sizing: $name: no [label $name [spec $name swept]] from [lindex $widths $start]\
                        to [lindex $widths end] um [drive $name text] at $corner"
                }
                dict set evaluated $name $corner [concat \
                    [expr {[dict exists $evaluated $name $corner] ? [dict get $evaluated $name $corner] : {}}] \
                    [lmap point $points {concat $point $round}]]
                set stop [expr {max($stop, $start + [llength $points] - 1)}]
            }

            # least width from the highest stop that keeps the levels rule
            set candidate $stop
            while {![levels_hold $name [dict get $sweeps $name] $candidate]} {
                incr candidate
                if {$candidate >= [llength $widths]} {
                    error "sizing: $name: no [label $name [spec $name swept]] from [lindex $widths $stop]\
                        to [lindex $widths end] um [spec $name rule_text] at\
                        [join [spec $name rule_corners] {, }]"
                }
            }
            foreach corner [drive $name corners] {
                set last [lindex [dict get $evaluated $name $corner] end 0]
                if {abs($last - [lindex $widths $candidate]) > 1e-9} {
                    dict set next $name $corner $candidate
                }
            }
        }
        set starts $next
    }
    return $evaluated
}

# Width to figures of the points run at each drive corner
proc sizing::evaluated_rows {evaluated} {
    set rows [dict create]
    dict for {corner points} $evaluated {
        dict set rows $corner [dict create]
        foreach point $points {
            dict set rows $corner [format %.3f [lindex $point 0]] [lindex $point 1]
        }
    }
    return $rows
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

# The deck sweeps its own parameter over the list of its foreach line, or of
# its widths variable where a shared control block runs the loop.
proc sizing::fill_deck {text library corner fixed widths {extra {}}} {
    variable root
    set text [replace_line $text {^\.lib[ \t]+[^ \t\n]+[ \t]+[^ \t\n]+[ \t]*$} ".lib \"$library\" $corner" .lib]

    # extracted cells and shared bench parts, from the project root
    foreach {line relative} [regexp -all -inline -line \
            {^\.include[ \t]+((?:build/extracted|bench)/[A-Za-z0-9_]+\.(?:spice|sp))[ \t]*$} $text] {
        set path [file join $root $relative]
        if {![file readable $path]} {
            error "sizing: no file $path to include; an extracted netlist comes from make extract"
        }
        set text [string map [list $line ".include \"$path\""] $text]
    }
    dict for {parameter value} $fixed {
        set text [replace_line $text "^\\.param\[ \\t\]+$parameter\[ \\t\]*=.*\$" \
            ".param $parameter = $value" $parameter]
    }
    dict for {name value} $extra {
        set text [replace_line $text "^\[ \\t\]*set\[ \\t\]+$name\[ \\t\]*=.*\$" "set $name = $value" "set $name"]
    }
    if {[regexp -line {^[ \t]*set[ \t]+widths[ \t]*=} $text]} {
        return [replace_line $text {^[ \t]*set[ \t]+widths[ \t]*=.*$} "set widths = ( $widths )" "set widths"]
    }
    return [replace_line $text {^[ \t]*foreach[ \t]+width([ \t].*)?$} "foreach width $widths" "foreach width"]
}

# Gives a list of {width figures} pairs, one a swept width, in the order run.
# A sweep runs every width in order; a search runs some of them, in the order
# that scan_met checks.
proc sizing::parse_sweep {text names widths {search 0}} {
    foreach line [split $text \n] {
        if {[regexp {^\s*meas.*failed!?\s*$} $line]} {
            error "sizing: the output never switched, '[string trim $line]'"
        }
    }
    if {[catch {ngspice::figures $text [concat width $names]} figures]} {
        error "sizing: $figures"
    }
    set printed [dict get $figures width]
    if {!$search && [llength $printed] != [llength $widths]} {
        error "sizing: [llength $printed] of [llength $widths] widths ran"
    }
    foreach name $names {
        set count [llength [dict get $figures $name]]
        if {$count != [llength $printed]} {
            error "sizing: $name printed $count times for [llength $printed] widths"
        }
    }
    set points {}
    for {set index 0} {$index < [llength $printed]} {incr index} {
        set width [lindex $printed $index]
        if {!$search} {
            if {abs($width - [lindex $widths $index]) > 1e-9} {
                error "sizing: width [lindex $widths $index] ran as $width"
            }
            set width [lindex $widths $index]
        } else {
            set found [lsearch -real -exact $widths $width]
            if {$found < 0} {
                error "sizing: width $width ran, which is none of the widths given"
            }
            set width [lindex $widths $found]
        }
        set row [dict create]
        foreach name $names {
            dict set row $name [expr {double([lindex [dict get $figures $name] $index])}]
        }
        lappend points [list $width $row]
    }
    return $points
}

proc sizing::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc sizing::library {} {
    if {[catch {ngspice::model_library} path]} {
        error "sizing: $path"
    }
    return $path
}

proc sizing::ngspice_version {} {
    if {[catch {exec ngspice -v} output] && ![regexp {ngspice-\S+} $output]} {
        error "sizing: ngspice -v failed: $output"
    }
    if {![regexp {ngspice-(\S+)} $output -> version]} {
        error "sizing: ngspice -v printed no version"
    }
    return $version
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# Deck of one run. A drive run scans from the start index, and takes its
# time base at the least width, so that a width gives the same figures in
# every round.
proc sizing::job {kind name corner widths {start 0} {round 0}} {
    variable root
    variable folder
    if {$kind eq "drive"} {
        set deck    [drive $name deck]
        set figures {rise_ratio fall_ratio}
        set run_in  drive_${corner}_$round
        set extra   [dict create bound [drive $name bound] least [lindex $widths 0]]
        set widths  [lrange $widths $start end]
    } else {
        set deck    [spec $name deck]
        set figures [spec $name figures]
        set run_in  $corner
        set extra   {}
    }
    set text [fill_deck [read_file [file join $root $deck]] [library] $corner [spec $name fixed] \
        $widths $extra]
    set path [ngspice::prepare_run [file join $root $folder $name $run_in] [file tail $deck] $text]
    return [dict create kind $kind name $name corner $corner path $path deck $deck figures $figures \
        widths $widths]
}

# Runs the jobs, one core each, and gives each job's points
proc sizing::run_jobs {jobs limit} {
    if {[catch {ngspice::run_decks [lmap job $jobs {dict get $job path}] $limit} outputs]} {
        error "sizing: $outputs"
    }
    set results {}
    set problems {}
    foreach job $jobs {
        dict with job {
            if {[catch {parse_sweep [dict get $outputs $path] $figures $widths [expr {$kind eq "drive"}]} points]} {
                lappend problems "$name at $corner ($deck): $points"
            }
        }
        lappend results $points
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $results
}

# Later rounds of drive scans
proc sizing::scan_round {widths limit starts} {
    variable round
    incr round
    set jobs {}
    dict for {name corners} $starts {
        dict for {corner start} $corners {
            lappend jobs [job drive $name $corner $widths $start $round]
        }
    }
    set scans [dict create]
    foreach job $jobs points [run_jobs $jobs $limit] {
        dict set scans [dict get $job name] [dict get $job corner] $points
    }
    return $scans
}

# The first round of drive scans runs beside the level sweeps, longest first.
# Gives cell to corner to sweep, and cell to drive corner to the points that
# the drive scans ran.
proc sizing::run {names widths limit} {
    variable corners
    variable round 0
    set jobs {}
    foreach name $names {
        foreach corner [drive $name corners] {
            lappend jobs [job drive $name $corner $widths]
        }
    }
    foreach name $names {
        foreach corner $corners {
            lappend jobs [job levels $name $corner $widths]
        }
    }
    set sweeps [dict create]
    set first  [dict create]
    foreach job $jobs points [run_jobs $jobs $limit] {
        dict with job {
            if {$kind eq "drive"} {
                dict set first $name $corner $points
            } else {
                dict set sweeps $name $corner $points
            }
        }
    }
    set driven {}
    foreach name $names {
        if {[llength [drive $name corners]]} {
            lappend driven $name
        }
    }
    set searches [drive_search $driven $widths $sweeps $first [list sizing::scan_round $widths $limit]]
    return [list $sweeps $searches]
}

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

proc sizing::yes_no {flag} {
    return [expr {$flag ? "yes" : "no"}]
}

# A column is a heading, a Tcl expression over the figures and a format.
proc sizing::cell_value {column row} {
    lassign $column heading expression form
    dict with row {}
    if {[catch {format $form [expr $expression]} text]} {
        error "sizing: column '$heading' cannot be formed: $text"
    }
    return $text
}

proc sizing::label {name parameter} {
    return [dict get [spec $name names] $parameter]
}

# Paragraphs reflowed to 84 columns
proc sizing::reflow {text} {
    set lines {}
    foreach paragraph [regexp -all -inline {(?:[^\n]+\n?)+} [string trim $text]] {
        set line ""
        foreach word [regexp -all -inline {\S+} $paragraph] {
            if {$line ne "" && [string length "$line $word"] > 84} {
                lappend lines $line
                set line $word
            } else {
                set line [string trim "$line $word"]
            }
        }
        lappend lines $line ""
    }
    return [lrange $lines 0 end-1]
}

proc sizing::format_table {name version sweeps chosen searches} {
    variable corners
    variable start
    variable step
    variable step_count
    set parameter [spec $name swept]
    set heading   "[label $name $parameter] (um)"
    set rule_corner [lindex [spec $name rule_corners] 0]
    set points  [dict get $sweeps $rule_corner]
    set width   [lindex $points $chosen 0]
    set vdd_mv  [dict get [lindex $points 0 1] vdd_mv]
    set vdd     [format %.2f [expr {$vdd_mv / 1000.0}]]
    set fixed   [spec $name fixed]
    set title   "$name Sizing"
    set searched [evaluated_rows $searches]
    set words   [string map [list @VDD@ $vdd @START@ [snap $start] \
        @STEP@ [format %.3f $step] @COUNT@ $step_count] [spec $name words]]

    set lines {}
    lappend lines \
        ".. =============================================================================" \
        ".. sizing.rst  $name sizing table, generated by bench/sizing.tcl" \
        ".. =============================================================================" \
        "" $title [string repeat = [string length $title]] "" \
        "1. Rule" "-------" "" \
        {*}[reflow "$words\n\nThe bench is [literal [spec $name deck]], run by\
            [literal {tclsh bench/sizing.tcl}] with ngspice-$version and the combined models\
            at $vdd V and 25 C. One ngspice process at each corner sweeps\
            [label $name $parameter] from [snap $start] um in $step_count steps of\
            [format %.3f $step] um, and the least width that [spec $name rule_text] at\
            [join [spec $name rule_corners] {, }][drive_words $name] is chosen.[search_words $name]"] \
        "" \
        "2. Width Sweep" "--------------" "" \
        {*}[reflow "Each width up to the chosen one is listed below, at\
            $rule_corner[fixed_words $name $fixed].[searched_words $name]"] ""
    set rows {}
    for {set index 0} {$index <= $chosen} {incr index} {
        lassign [lindex $points $index] step_width row
        set entries [list $index $step_width]
        foreach column [spec $name sweep_columns] {
            lappend entries [cell_value $column $row]
        }
        set meets [drive_holds $name $sweeps $index $searched]
        foreach corner [spec $name rule_corners] {
            set meets [expr {$meets && [holds [spec $name rule] [lindex [dict get $sweeps $corner] $index 1]]}]
        }
        lappend entries [yes_no $meets]
        lappend rows $entries
    }
    lappend lines {*}[rst::table [concat Step [list $heading] \
        [lmap column [spec $name sweep_columns] {lindex $column 0}] Meets] $rows]

    set section 3
    if {[dict size $searches]} {
        set title "$section. Drive Search"
        lappend lines "" $title [string repeat - [string length $title]] "" \
            {*}[reflow "The drive bench ran the widths below at each drive corner, in the\
                order of its scans."] ""
        set rows {}
        dict for {corner points} $searches {
            foreach point $points {
                lassign $point point_width row round
                lappend rows [list $corner $round $point_width \
                    [format %.3f [dict get $row rise_ratio]] [format %.3f [dict get $row fall_ratio]] \
                    [yes_no [holds [drive $name rule] $row]]]
            }
        }
        lappend lines {*}[rst::table [list Corner Round $heading Rise Fall "Within bound"] $rows]
        incr section
    }

    set title "$section. Corners"
    lappend lines "" $title [string repeat - [string length $title]] "" \
        {*}[reflow "The chosen width, [label $name $parameter] = $width um[fixed_words $name $fixed],\
            gives these figures at the five process corners. [spec $name full_text]"] "" \
        ".. corners-table" ""
    set rows {}
    foreach corner $corners {
        set row [lindex [dict get $sweeps $corner] $chosen 1]
        set entries [list $corner $width]
        foreach column [spec $name corner_columns] {
            lappend entries [cell_value $column $row]
        }
        lappend entries [yes_no [holds [spec $name full] $row]]
        lappend rows $entries
    }
    set headings [concat Corner [list $heading] \
        [lmap column [spec $name corner_columns] {lindex $column 0}] [list "Full levels"]]
    lappend lines {*}[rst::table $headings $rows]
    return "[join $lines \n]\n"
}

# How the drive bench scans, where the cell has one
proc sizing::search_words {name} {
    if {![llength [drive $name corners]]} {
        return ""
    }
    return " The drive bench runs a transient a width, so at each drive corner it scans\
        upward from the least width and stops at the first width within its bound. A\
        corner that stopped below the width that the other drive corners and the levels\
        rule allow scans on from that width in a further round, until every drive corner\
        meets at one width. The scan assumes nothing of the shape of the ratios, which\
        rise again at wide widths."
}

proc sizing::searched_words {name} {
    if {![llength [drive $name corners]]} {
        return ""
    }
    return " A width meets the drive rule only where the drive bench ran it and found it\
        within the bound at every drive corner (section 3)."
}

# Drive rule of the sizing words, where the cell has a drive bench
proc sizing::drive_words {name} {
    if {![llength [drive $name corners]]} {
        return ""
    }
    return ", and [drive $name text] at [join [drive $name corners] {, }] in\
        [literal [drive $name deck]],"
}

proc sizing::literal {text} {
    return "``$text``"
}

proc sizing::fixed_words {name fixed} {
    if {![dict size $fixed]} { return "" }
    set parts {}
    dict for {key value} $fixed { lappend parts "[label $name $key] = $value um" }
    if {[llength $parts] > 1} {
        set parts [list [join [lrange $parts 0 end-1] {, }] [lindex $parts end]]
    }
    return ", with [join $parts { and }]"
}

# Reads the corner rows back from a written table, after its corners-table
# mark: the swept width and the verdict on full levels.
proc sizing::read_table {name text} {
    variable corners
    set mark [string first "\n.. corners-table\n" $text]
    if {$mark < 0} {
        error "sizing: table of $name has no corners-table mark"
    }
    set rows [dict create]
    foreach line [split [string range $text $mark end] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ni $corners} { continue }
        set corner [lindex $fields 0]
        if {[dict exists $rows $corner]} {
            error "sizing: table of $name has two $corner rows"
        }
        set width [lindex $fields 1]
        if {![string is double -strict $width]} {
            error "sizing: table of $name has width '$width' at $corner"
        }
        dict set rows $corner [dict create width $width full [lindex $fields end]]
    }
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            error "sizing: table of $name has no $corner row"
        }
    }
    return $rows
}

# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

proc sizing::main {args} {
    variable root
    variable corners
    set started [clock milliseconds]
    cd $root
    set all [load_cells]
    set names [expr {[llength $args] ? $args : $all}]
    set cores   [exec nproc]
    set version [ngspice_version]
    set widths  [widths]
    lassign [run $names $widths $cores] sweeps searches

    set problems {}
    foreach name $names {
        set search [expr {[dict exists $searches $name] ? [dict get $searches $name] : {}}]
        set chosen [choose $name [dict get $sweeps $name] [evaluated_rows $search]]
        set table  [spec $name table]
        set channel [open $table w]
        puts -nonewline $channel [format_table $name $version [dict get $sweeps $name] $chosen $search]
        close $channel
        set rows [dict create]
        foreach corner $corners {
            dict set rows $corner [lindex [dict get $sweeps $name $corner] $chosen 1]
        }
        puts [format "%-12s %s %s um, table %s" $name [label $name [spec $name swept]] \
            [lindex [dict get $sweeps $name tt] $chosen 0] $table]
        set failing [failing_corners $name $rows]
        if {[llength $failing]} {
            lappend problems "sizing: $name has no full levels at [join $failing {, }]"
        }
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts "sizing: [llength $names] cells, $ngspice::runs ngspice runs, $seconds s wall, nproc $cores"
    if {[llength $problems]} {
        error [join $problems \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
