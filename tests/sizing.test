# =============================================================================
# sizing.test  Tests of the sizing driver and the cells' sizing bounds
# =============================================================================

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sizing.tcl]
source [file join $root bench corners.tcl]
set runs  [file join $root build tests sizing]
set names [sizing::load_cells]

# An inverter point at 500 mV with full levels
proc inv_point {width vm_mv} {
    return [list $width [dict create vdd_mv 500.0 vm_mv $vm_mv vol_mv 0.001 voh_mv 499.9]]
}

# A pass cell point at 500 mV, its drive ratios inside every bound
proc pass_point {width swing_pct} {
    return [list $width [dict create vdd_mv 500.0 high_mv 499.9 low_mv 0.01 \
        swing_pct $swing_pct rise_ratio 0.5 fall_ratio 0.5]]
}

# Sweeps with one drive figure changed at one corner and width
proc drive_sweeps {widths corner width figure value} {
    set sweeps [pass_sweeps $widths 95.0]
    set index  [lsearch -exact $widths $width]
    set point  [lindex [dict get $sweeps $corner] $index]
    dict set sweeps $corner [lreplace [dict get $sweeps $corner] $index $index \
        [list $width [dict replace [lindex $point 1] $figure $value]]]
    return $sweeps
}

# Pass cell sweeps at one swing, but for exceptions of corner, width and swing
proc pass_sweeps {widths swing_pct args} {
    set sweeps [dict create]
    foreach corner $sizing::corners {
        dict set sweeps $corner [lmap width $widths {pass_point $width $swing_pct}]
    }
    foreach {corner width value} $args {
        set index [lsearch -exact $widths $width]
        dict set sweeps $corner [lreplace [dict get $sweeps $corner] $index $index \
            [pass_point $width $value]]
    }
    return $sweeps
}

proc chosen_index {name sweeps rows} {
    return [sizing::choose $name $sweeps $rows]
}

# The width that choose picks
proc chosen {name sweeps} {
    set corner [lindex [sizing::spec $name rule_corners] 0]
    return [lindex [dict get $sweeps $corner] [sizing::choose $name $sweeps] 0]
}

# One row a corner, the same everywhere but for the exceptions
proc corner_rows {row args} {
    set rows [dict create]
    foreach corner $sizing::corners {
        dict set rows $corner $row
    }
    foreach {corner exception} $args {
        dict set rows $corner [dict merge $row $exception]
    }
    return $rows
}

# ngspice output of a sweep, one block of lines a width
proc sweep_output {args} {
    set lines [list "Circuit: dsm_inv_2 sizing bench"]
    foreach block $args {
        lappend lines "Reset re-loads circuit dsm_inv_2 sizing bench" {*}$block
    }
    return "[join $lines \n]\n"
}

proc inv_block {width vm_mv} {
    return [list "width = $width" \
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000" \
        "vm                  =  [format %.6e [expr {$vm_mv / 1000.0}]]" \
        "vdd_mv = 5.000000e+02" "vm_mv = [format %.6e $vm_mv]" \
        "vol_mv = 3.780937e-03" "voh_mv = 4.999994e+02"]
}

set inv_figures [sizing::spec dsm_inv_2 figures]

proc deck_text {name} {
    return [sizing::read_file [file join $::root [sizing::spec $name deck]]]
}

proc table_text {name} {
    return [sizing::read_file [file join $::root [sizing::spec $name table]]]
}

# Widths that the cell must carry: the table's for the swept parameter, the
# bounds file's for the fixed ones
proc cell_widths {name} {
    set rows   [sizing::read_table $name [table_text $name]]
    set widths [dict create [sizing::spec $name swept] [dict get $rows tt width]]
    return [dict merge $widths [sizing::spec $name fixed]]
}

# Each device of a CDL or deck as its drain, gate and source, model and width
proc devices_of {text} {
    set devices [dict create]
    foreach {-> device drain gate source model width} [regexp -all -inline -line \
            {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130\S+)\s+W=(\S+)} $text] {
        set nodes [lmap node [list $drain $gate $source] {
            expr {$node eq "0" ? "vgnd" : [string tolower $node]}
        }]
        dict set devices $device [list $nodes $model $width]
    }
    return $devices
}

# Differences between the cell's schematic and the widths it must carry
proc schematic_misses {name} {
    set cdl     [devices_of [sizing::read_file [file join $::root cells $name $name.cdl]]]
    set widths  [cell_widths $name]
    set misses  {}
    set covered {}
    dict for {parameter devices} [sizing::spec $name devices] {
        foreach device $devices {
            lappend covered $device
            if {![dict exists $cdl $device]} {
                lappend misses "$device is not in the schematic"
            } elseif {[lindex [dict get $cdl $device] 2] != [dict get $widths $parameter]} {
                lappend misses "$device W=[lindex [dict get $cdl $device] 2],\
                    $parameter [dict get $widths $parameter]"
            }
        }
    }
    foreach device [dict keys $cdl] {
        if {$device ni $covered} {
            lappend misses "$device is held to no parameter"
        }
    }
    return $misses
}

# Differences between the cell's layout variables and the widths
proc layout_misses {name} {
    set path [file join $::root cells $name $name.tcl]
    if {![file readable $path]} {
        return [list "no layout $path"]
    }
    uplevel #0 [list source $path]
    set widths [cell_widths $name]
    set misses {}
    dict for {parameter variable} [sizing::spec $name layout] {
        if {![info exists ::${name}::$variable]} {
            lappend misses "the layout has no ${name}::$variable"
        } elseif {[set ::${name}::$variable] != [dict get $widths $parameter]} {
            lappend misses "${name}::$variable [set ::${name}::$variable],\
                $parameter [dict get $widths $parameter]"
        }
    }
    return $misses
}

# Differences between the devices of the bench circuit and of the schematic
proc bench_misses {name} {
    set cdl    [devices_of [sizing::read_file [file join $::root cells $name $name.cdl]]]
    set deck   [devices_of [deck_text $name]]
    set misses {}
    dict for {parameter devices} [sizing::spec $name devices] {
        set found 0
        foreach device $devices {
            if {![dict exists $deck $device]} { continue }
            incr found
            lassign [dict get $deck $device] nodes model width
            if {$width ne "{$parameter}"} {
                lappend misses "$device of the bench has W=$width, not {$parameter}"
            }
            if {[dict exists $cdl $device]
                    && [list $nodes $model] ne [lrange [dict get $cdl $device] 0 1]} {
                lappend misses "$device of the bench is $nodes $model"
            }
        }
        if {!$found} {
            lappend misses "no device of $parameter is in the bench"
        }
    }
    return $misses
}

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

test sizing-1.1 {the bounds files name the six logic cells} -body {
    set names
} -result {dsm_and2_2 dsm_buf_4 dsm_fa_2 dsm_inv_2 dsm_xnor2_2 dsm_xor2_2}

test sizing-1.2 {bounds without a table fail, naming the cell} -body {
    sizing::cell probe_short [dict remove [dict get $sizing::cells dsm_inv_2] table]
} -returnCodes error -result {sizing: probe_short has no 'table'}

test sizing-1.3 {bounds that sweep two parameters fail} -body {
    sizing::cell probe_two [dict replace [dict get $sizing::cells dsm_inv_2] swept {wn wp}]
} -returnCodes error -result {sizing: probe_two sweeps 'wn wp', not one parameter}

test sizing-1.4 {a fixed parameter without a name fails} -body {
    sizing::cell probe_unnamed [dict replace [dict get $sizing::cells dsm_inv_2] names {wn Wn}]
} -returnCodes error -result {sizing: probe_unnamed gives no name to wp}

test sizing-1.5 {a cell that no bounds file names fails} -body {
    sizing::spec dsm_nand2_2 deck
} -returnCodes error -result {sizing: no sizing bench names dsm_nand2_2}

# A bounds file copied for a new cell and left with the old name would take
# the place of the first cell's bounds.
test sizing-1.6 {a second bounds file for a cell already named fails} -body {
    set spec [dict get $sizing::cells dsm_inv_2]
    sizing::cell probe_twice $spec
    sizing::cell probe_twice [dict replace $spec deck tests/cases/sizing_stuck.sp]
} -cleanup {
    dict unset ::sizing::cells probe_twice
} -returnCodes error -match glob -result {sizing: *probe_twice*}

test sizing-1.7 {every rule corner is one of the five} -body {
    lmap name $names {
        lmap corner [sizing::spec $name rule_corners] {
            if {$corner in $sizing::corners} { continue }
            set corner
        }
    }
} -result {{} {} {} {} {} {}}

test sizing-1.8 {a drive bench without its corners fails, naming the cell} -body {
    set spec [dict get $sizing::cells dsm_and2_2]
    sizing::cell probe_drive [dict replace $spec drive [dict remove [dict get $spec drive] corners]]
} -returnCodes error -result {sizing: probe_drive has a drive bench without 'corners'}

# -----------------------------------------------------------------------------
# Widths
# -----------------------------------------------------------------------------

test sizing-2.1 {steps sit on the 5 nm grid} -body {
    list [sizing::step_width 0] [sizing::step_width 14] [sizing::step_width 30] [sizing::snap 1.2012]
} -result {0.420 1.260 2.220 1.200}

test sizing-2.2 {the sweep runs from the least width in 31 rising steps} -body {
    set widths [sizing::widths]
    list [llength $widths] [lindex $widths 0] [lindex $widths end] \
         [expr {$widths eq [lsort -real -increasing $widths]}]
} -result {31 0.420 2.220 1}

# -----------------------------------------------------------------------------
# Inverter rule
# -----------------------------------------------------------------------------

test sizing-3.1 {VM 10.1 mV above VDD/2 is not chosen} -body {
    chosen dsm_inv_2 [dict create tt [list [inv_point 1.200 260.1]]]
} -returnCodes error -match glob -result {*no Wn from 1.200 to 1.200 um meets*}

test sizing-3.2 {VM 9.9 mV above VDD/2 is chosen} -body {
    chosen dsm_inv_2 [dict create tt [list [inv_point 1.200 259.9]]]
} -result 1.200

test sizing-3.3 {VM 10.1 mV below VDD/2 is not chosen} -body {
    chosen dsm_inv_2 [dict create tt [list [inv_point 1.200 239.9]]]
} -returnCodes error -match glob -result {*no Wn from 1.200 to 1.200 um meets*}

test sizing-3.4 {VM 9.9 mV below VDD/2 is chosen} -body {
    chosen dsm_inv_2 [dict create tt [list [inv_point 1.200 240.1]]]
} -result 1.200

test sizing-3.5 {a width past the limit gives way to the next one inside} -body {
    chosen dsm_inv_2 [dict create tt [list [inv_point 1.140 260.1] [inv_point 1.200 259.9] \
        [inv_point 1.260 258.0]]]
} -result 1.200

test sizing-3.6 {the least meeting width wins, ascending} -body {
    chosen dsm_inv_2 [dict create tt [list [inv_point 1.140 261.0] [inv_point 1.200 255.0] \
        [inv_point 1.260 252.0]]]
} -result 1.200

test sizing-3.7 {the least meeting width wins, descending} -body {
    chosen dsm_inv_2 [dict create tt [list [inv_point 1.260 252.0] [inv_point 1.200 255.0] \
        [inv_point 1.140 261.0]]]
} -result 1.200

test sizing-3.8 {no width tried fails} -body {
    sizing::choose dsm_inv_2 [dict create tt {}]
} -returnCodes error -result {sizing: dsm_inv_2: no width was tried}

test sizing-3.9 {a point without the rule's figure fails} -body {
    sizing::choose dsm_inv_2 [dict create tt [list {1.200 {vdd_mv 500.0 vol_mv 0.001}}]]
} -returnCodes error -match glob -result {sizing: bound '*' cannot be read: *vm_mv*}

# -----------------------------------------------------------------------------
# Rules over several corners
# -----------------------------------------------------------------------------

test sizing-4.1 {XNOR, a width that meets at tt but misses at sf is not chosen} -body {
    chosen dsm_xnor2_2 [pass_sweeps {0.420 0.480} 95.0 sf 0.420 89.99]
} -result 0.480

test sizing-4.2 {XNOR, a miss at any one corner moves the choice on} -body {
    lmap corner $sizing::corners {
        chosen dsm_xnor2_2 [pass_sweeps {0.420 0.480} 95.0 $corner 0.420 89.99]
    }
} -result {0.480 0.480 0.480 0.480 0.480}

test sizing-4.3 {XNOR, the least width meeting at every corner wins, descending} -body {
    chosen dsm_xnor2_2 [pass_sweeps {0.540 0.480 0.420} 95.0 fs 0.420 89.99]
} -result 0.480

test sizing-4.4 {XNOR, a swing of 90.01 % at every corner is chosen} -body {
    chosen dsm_xnor2_2 [pass_sweeps {0.420 0.480} 90.01]
} -result 0.420

test sizing-4.5 {XNOR, a sweep missing a rule corner fails} -body {
    sizing::choose dsm_xnor2_2 [dict remove [pass_sweeps {0.420} 95.0] sf]
} -returnCodes error -result {sizing: dsm_xnor2_2 has no sweep at sf}

test sizing-4.6 {XNOR, sweeps that differ in width between corners fail} -body {
    set sweeps [pass_sweeps {0.420 0.480} 95.0]
    dict set sweeps ff [lmap width {0.420 0.540} {pass_point $width 95.0}]
    sizing::choose dsm_xnor2_2 $sweeps
} -returnCodes error -result {sizing: dsm_xnor2_2: the sweeps at tt and ff differ in width}

test sizing-4.7 {AND, a fall ratio of 1.2001 at ss is not chosen, one of 1.1999 is} -body {
    list [chosen dsm_and2_2 [drive_sweeps {1.020 1.080} ss 1.020 fall_ratio 1.2001]] \
         [chosen dsm_and2_2 [drive_sweeps {1.020 1.080} ss 1.020 fall_ratio 1.1999]]
} -result {1.080 1.020}

test sizing-4.8 {XNOR, a rise ratio past the bound at tt moves the choice on, in either order} -body {
    list [chosen dsm_xnor2_2 [drive_sweeps {1.260 1.320} tt 1.260 rise_ratio 1.21]] \
         [chosen dsm_xnor2_2 [drive_sweeps {1.320 1.260} tt 1.260 rise_ratio 1.21]]
} -result {1.320 1.320}

test sizing-4.9 {buffer, the drive-4 bound of 0.6 holds, 0.6001 fails and 0.5999 passes} -body {
    list [chosen dsm_buf_4 [drive_sweeps {0.780 0.840} ss 0.780 fall_ratio 0.6001]] \
         [chosen dsm_buf_4 [drive_sweeps {0.780 0.840} ss 0.780 fall_ratio 0.5999]]
} -result {0.840 0.780}

test sizing-4.10 {a drive ratio past the bound at ff is not judged, since only tt and ss are} -body {
    chosen dsm_and2_2 [drive_sweeps {1.020 1.080} ff 1.020 fall_ratio 2.0]
} -result 1.020

test sizing-4.11 {a drive corner without its sweep fails} -body {
    sizing::choose dsm_and2_2 [dict remove [pass_sweeps {1.020} 95.0] ss]
} -returnCodes error -result {sizing: dsm_and2_2 has no sweep at ss}

test sizing-4.12 {a point without a drive figure fails} -body {
    set sweeps [pass_sweeps {1.020} 95.0]
    dict set sweeps ss [list [list 1.020 [dict remove [lindex [dict get $sweeps ss] 0 1] fall_ratio]]]
    sizing::choose dsm_and2_2 $sweeps
} -returnCodes error -match glob -result {sizing: bound '*' cannot be read: *fall_ratio*}

# -----------------------------------------------------------------------------
# No width meets
# -----------------------------------------------------------------------------

test sizing-5.1 {an inverter bound no width meets names the cell, parameter and range} -body {
    sizing::choose dsm_inv_2 [dict create tt [lmap width [sizing::widths] {inv_point $width 280.0}]]
} -returnCodes error -result {sizing: dsm_inv_2: no Wn from 0.420 to 2.220 um meets the rule\
    that puts the switching point VM within 10 mV of VDD/2 at tt}

test sizing-5.2 {an XNOR bound no width meets gives the range low to high, descending} -body {
    sizing::choose dsm_xnor2_2 [pass_sweeps {0.540 0.480 0.420} 89.0]
} -returnCodes error -result {sizing: dsm_xnor2_2: no Wn from 0.420 to 0.540 um meets the\
    rule that keeps the swing at 90 % or more at tt, ss, ff, sf, fs and keeps the rise and fall\
    drive ratios at 1.2 or less at tt, ss}

# -----------------------------------------------------------------------------
# Full levels
# -----------------------------------------------------------------------------

set full_swing [dict create vdd_mv 500.0 high_mv 499.9 low_mv 0.01 swing_pct 99.9]

test sizing-6.1 {XNOR, a swing of 89.99 % at sf lacks full levels} -body {
    sizing::failing_corners dsm_xnor2_2 [corner_rows $full_swing sf {swing_pct 89.99}]
} -result sf

test sizing-6.2 {XNOR, a swing of 90.01 % keeps full levels} -body {
    sizing::failing_corners dsm_xnor2_2 [corner_rows [dict replace $full_swing swing_pct 90.01]]
} -result {}

test sizing-6.3 {AND, a swing of 89.99 % at ss lacks full levels} -body {
    sizing::failing_corners dsm_and2_2 [corner_rows $full_swing ss {swing_pct 89.99}]
} -result ss

test sizing-6.4 {AND, a swing of 90.01 % keeps full levels} -body {
    sizing::failing_corners dsm_and2_2 [corner_rows [dict replace $full_swing swing_pct 90.01]]
} -result {}

set full_inv [dict create vdd_mv 500.0 vm_mv 250.0 vol_mv 0.001 voh_mv 499.9]

test sizing-6.5 {inverter, VOL 50.1 mV at 500 mV lacks full levels} -body {
    sizing::failing_corners dsm_inv_2 [corner_rows $full_inv fs {vol_mv 50.1}]
} -result fs

test sizing-6.6 {inverter, VOL 49.9 mV at 500 mV keeps full levels} -body {
    sizing::failing_corners dsm_inv_2 [corner_rows $full_inv fs {vol_mv 49.9}]
} -result {}

test sizing-6.7 {inverter, VOH 449.9 mV at 500 mV lacks full levels} -body {
    sizing::failing_corners dsm_inv_2 [corner_rows $full_inv sf {voh_mv 449.9}]
} -result sf

test sizing-6.8 {inverter, VOH 450.1 mV at 500 mV keeps full levels} -body {
    sizing::failing_corners dsm_inv_2 [corner_rows $full_inv sf {voh_mv 450.1}]
} -result {}

test sizing-6.9 {every corner that lacks full levels is named, in corner order} -body {
    sizing::failing_corners dsm_inv_2 [corner_rows $full_inv ss {vol_mv 60.0} fs {voh_mv 400.0}]
} -result {ss fs}

# The sizing and the specification must hold the pass cells to one limit.
test sizing-6.10 {the pass cells' full levels hold the swing rows' minimum} -body {
    set limits [file join $root signoff dsm.limits.toml]
    lmap {name bench} {dsm_xnor2_2 xnor2_levels dsm_and2_2 and2_levels} {
        set least [dict get [lindex [corners::spec_rows $limits $bench] 0] min]
        list [sizing::failing_corners $name [corner_rows $full_swing tt \
                 [list swing_pct [expr {$least - 0.01}]]]] \
             [sizing::failing_corners $name [corner_rows $full_swing tt \
                 [list swing_pct [expr {$least + 0.01}]]]]
    }
} -result {{tt {}} {tt {}}}

# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------

test sizing-7.1 {the figures of every width are read} -body {
    sizing::parse_sweep [sweep_output [inv_block 0.420 286.6756] [inv_block 0.480 283.373]] \
        $inv_figures {0.420 0.480}
} -result {{0.420 {vdd_mv 500.0 vm_mv 286.6756 vol_mv 0.003780937 voh_mv 499.9994}}\
    {0.480 {vdd_mv 500.0 vm_mv 283.373 vol_mv 0.003780937 voh_mv 499.9994}}}

test sizing-7.2 {a figure never printed fails} -body {
    sizing::parse_sweep [sweep_output [lrange [inv_block 0.420 286.7] 0 end-1]] \
        $inv_figures {0.420}
} -returnCodes error -result {sizing: ngspice printed no voh_mv}

test sizing-7.3 {a figure missing at one width fails} -body {
    sizing::parse_sweep [sweep_output [inv_block 0.420 286.7] [lrange [inv_block 0.480 283.4] 0 end-1]] \
        $inv_figures {0.420 0.480}
} -returnCodes error -result {sizing: voh_mv printed 1 times for 2 widths}

test sizing-7.4 {a garbled value fails} -body {
    sizing::parse_sweep [sweep_output [lreplace [inv_block 0.420 286.7] 4 4 "vm_mv = 2.86x7e+02"]] \
        $inv_figures {0.420}
} -returnCodes error -result {sizing: garbled line 'vm_mv = 2.86x7e+02'}

test sizing-7.5 {a value of nan fails} -body {
    sizing::parse_sweep [sweep_output [lreplace [inv_block 0.420 286.7] 4 4 "vm_mv = nan"]] \
        $inv_figures {0.420}
} -returnCodes error -result {sizing: garbled line 'vm_mv = nan'}

test sizing-7.6 {a value of inf fails} -body {
    sizing::parse_sweep [sweep_output [lreplace [inv_block 0.420 286.7] 5 5 "vol_mv = inf"]] \
        $inv_figures {0.420}
} -returnCodes error -result {sizing: garbled line 'vol_mv = inf'}

test sizing-7.7 {an ngspice error line fails the sweep} -body {
    sizing::parse_sweep [sweep_output [linsert [inv_block 0.420 286.7] 2 \
        "Error: no such vector vm"]] $inv_figures {0.420}
} -returnCodes error -result {sizing: ngspice reported 'Error: no such vector vm'}

test sizing-7.8 {fewer widths run than asked fails} -body {
    sizing::parse_sweep [sweep_output [inv_block 0.420 286.7] [inv_block 0.480 283.4]] \
        $inv_figures {0.420 0.480 0.540}
} -returnCodes error -result {sizing: 2 of 3 widths ran}

test sizing-7.9 {a width that ran as another fails} -body {
    sizing::parse_sweep [sweep_output [inv_block 0.420 286.7] [inv_block 0.540 280.5]] \
        $inv_figures {0.420 0.480}
} -returnCodes error -result {sizing: width 0.480 ran as 0.540}

test sizing-7.10 {a failed measurement reads as a sweep that never switched} -body {
    sizing::parse_sweep [sweep_output [list "width = 0.420" \
        "Error: measure  vm  when(WHEN) : out of interval" \
        " meas dc vm when v(y)=vexprint1 failed!"]] $inv_figures {0.420}
} -returnCodes error -result {sizing: the output never switched, 'meas dc vm when v(y)=vexprint1 failed!'}

# -----------------------------------------------------------------------------
# Deck filler
# -----------------------------------------------------------------------------

# Each entry is 1 where the filled deck holds the line: the library and
# corner, every fixed width, the foreach line, the swept parameter's own line
# untouched, and as many lines as the deck.
proc fill_report {name} {
    set text   [deck_text $name]
    set filled [sizing::fill_deck $text /pdk/a&b\\models.spice sf [sizing::spec $name fixed] \
        {0.420 0.480}]
    set swept  [sizing::spec $name swept]
    set report [list [llength [regexp -all -inline -line {^\.lib .*$} $filled]] \
        [regexp -line {^\.lib "/pdk/a&b\\models\.spice" sf$} $filled]]
    dict for {parameter value} [sizing::spec $name fixed] {
        lappend report [regexp -line "^\\.param $parameter = $value\$" $filled]
    }
    regexp -line "^\\.param\[ \\t\]+$swept\[ \\t\]*=.*\$" $text own
    lappend report [regexp -line {^foreach width 0\.420 0\.480$} $filled] \
        [expr {[string first $own $filled] >= 0}] \
        [expr {[llength [split $text \n]] == [llength [split $filled \n]]}]
    return $report
}

test sizing-8.1 {the inverter deck is filled} -body {
    fill_report dsm_inv_2
} -result {1 1 1 1 1 1}

test sizing-8.2 {the XNOR deck is filled} -body {
    fill_report dsm_xnor2_2
} -result {1 1 1 1 1 1 1}

test sizing-8.3 {the AND deck is filled} -body {
    fill_report dsm_and2_2
} -result {1 1 1 1 1 1 1 1}

test sizing-8.4 {the committed decks name the kit through PDK_ROOT and no machine path} -body {
    lmap name $names {
        set text [deck_text $name]
        list [regexp -line {^\.lib \$PDK_ROOT/sky130A/libs\.tech/combined/sky130\.lib\.spice tt$} $text] \
             [regexp {/(opt|home|work|tmp|root|usr)/} $text] \
             [expr {[string first $::env(PDK_ROOT) $text] >= 0}]
    }
} -result {{1 0 0} {1 0 0} {1 0 0} {1 0 0} {1 0 0} {1 0 0}}

test sizing-8.5 {each deck alters its swept parameter and prints every figure read} -body {
    lmap name $names {
        set text    [deck_text $name]
        set alter   [string map [list @NAME@ [sizing::spec $name swept]] \
            {^[ \t]*alterparam[ \t]+@NAME@[ \t]*=[ \t]*\$width[ \t]*$}]
        set missing [lmap figure [sizing::spec $name figures] {
            set print [string map [list @NAME@ $figure] {^[ \t]*print[ \t]+@NAME@[ \t]*$}]
            if {[regexp -line $print $text]} { continue }
            set figure
        }]
        list [regexp -line $alter $text] [regexp -line {^[ \t]*echo "width = \$width"$} $text] $missing
    }
} -result {{1 1 {}} {1 1 {}} {1 1 {}} {1 1 {}} {1 1 {}} {1 1 {}}}

test sizing-8.6 {a deck without its foreach line fails} -body {
    set text [regsub -line {^foreach width .*$} [deck_text dsm_inv_2] {}]
    sizing::fill_deck $text /pdk/models.spice tt {wp 0.420} {0.420}
} -returnCodes error -result {sizing: deck has 0 foreach width lines, not one}

test sizing-8.7 {a deck without a fixed .param line fails} -body {
    set text [regsub -line {^\.param wp_an .*$} [deck_text dsm_xnor2_2] {}]
    sizing::fill_deck $text /pdk/models.spice tt {wp_an 0.420 wp 0.420} {0.420}
} -returnCodes error -result {sizing: deck has 0 wp_an lines, not one}

test sizing-8.8 {a deck with two .lib lines fails} -body {
    set text [deck_text dsm_inv_2]
    regexp -line {^\.lib .*$} $text lib
    sizing::fill_deck "$lib\n$text" /pdk/models.spice tt {wp 0.420} {0.420}
} -returnCodes error -result {sizing: deck has 2 .lib lines, not one}

test sizing-8.9 {a fixed wp leaves wp_inv alone} -body {
    sizing::fill_deck ".lib x tt\n.param wp_inv = 0.42\n.param wp = 0.42\nforeach width 1\n" \
        /pdk/models.spice ss {wp 0.500} {0.420}
} -result ".lib \"/pdk/models.spice\" ss\n.param wp_inv = 0.42\n.param wp = 0.500\nforeach width 0.420\n"

# The drive decks leave the loop to the shared control block and take the
# widths in a list.
test sizing-8.10 {a drive deck gets its widths list, and its includes from the project root} -body {
    set text [sizing::read_file [file join $root [sizing::drive dsm_and2_2 deck]]]
    set filled [sizing::fill_deck $text /pdk/models.spice ss [sizing::spec dsm_and2_2 fixed] {1.020 1.080}]
    list [regexp -line {^set widths = \( 1\.020 1\.080 \)$} $filled] \
         [regexp -line "^\\.include \"[file join $root bench drive_control.sp]\"\$" $filled] \
         [regexp -line "^\\.include \"[file join $root build extracted dsm_inv_2.spice]\"\$" $filled]
} -result {1 1 1}

test sizing-8.11 {an include of a file that does not exist fails} -body {
    sizing::fill_deck ".lib x tt\n.include bench/nokit_control.sp\nset widths = ( 1 )\n" \
        /pdk/models.spice tt {} {0.420}
} -returnCodes error -match glob -result {sizing: no file */bench/nokit_control.sp to include*}

test sizing-8.12 {the drive decks name the kit through PDK_ROOT and set cases, swept and widths} -body {
    lmap name $names {
        set deck [sizing::drive $name deck]
        if {$deck eq ""} { continue }
        set text [sizing::read_file [file join $root $deck]]
        list $name [regexp -line {^\.lib \$PDK_ROOT/sky130A/libs\.tech/combined/sky130\.lib\.spice tt$} $text] \
            [regexp {/(opt|home|work|tmp|root|usr)/} $text] \
            [regexp -line "^set swept  = [sizing::spec $name swept]\$" $text] \
            [regexp -line {^set cases  = \( .+ \)$} $text] \
            [regexp -line {^set widths = \( .+ \)$} $text]
    }
} -result {{dsm_and2_2 1 0 1 1 1} {dsm_buf_4 1 0 1 1 1} {dsm_fa_2 1 0 1 1 1}\
    {dsm_xnor2_2 1 0 1 1 1} {dsm_xor2_2 1 0 1 1 1}}

# -----------------------------------------------------------------------------
# A deck that never switches
# -----------------------------------------------------------------------------

# The stand-in runs at tt alone, so the models are read once.
test sizing-9.1 {a deck that never switches fails, naming the cell, corner and deck} -setup {
    set spec [dict replace [dict get $sizing::cells dsm_inv_2] \
        deck tests/cases/sizing_stuck.sp table build/tests/sizing/probe_stuck.rst]
    sizing::cell probe_stuck $spec
    set saved_corners $sizing::corners
    set saved_folder  $sizing::folder
    set sizing::corners {tt}
    set sizing::folder  build/tests/sizing
} -body {
    sizing::run probe_stuck {0.420 0.480} 1
} -cleanup {
    set sizing::corners $saved_corners
    set sizing::folder  $saved_folder
    dict unset ::sizing::cells probe_stuck
} -returnCodes error -result {probe_stuck at tt (tests/cases/sizing_stuck.sp): sizing: the output\
    never switched, 'meas dc vm when v(y)=vexprint1 failed!'}

# The folder that sizing-9.1 left
test sizing-9.2 {the stand-in ran in its own folder under build/tests with one thread} -body {
    set folder  [file join $runs probe_stuck tt]
    set channel [open [file join $folder .spiceinit]]
    set init    [string trim [read $channel]]
    close $channel
    list [lsort [glob -tails -directory $folder *]] $init \
         [file exists [file join $root build sizing probe_stuck]]
} -result {{sizing_stuck.out sizing_stuck.sp} {set num_threads=1} 0}

# -----------------------------------------------------------------------------
# Drive scan
# -----------------------------------------------------------------------------

# Cell to corner to {width figures} points of tests/cases/sizing_drive_points.txt
proc read_drive_points {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set points [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        if {[llength $line] != 5} {
            error "garbled drive point '$line'"
        }
        lassign $line cell corner width rise fall
        foreach value [list $width $rise $fall] {
            if {![string is double -strict $value]} {
                error "garbled drive point '$line'"
            }
        }
        set point [list $width [dict create rise_ratio $rise fall_ratio $fall]]
        if {[dict exists $points $cell $corner]} {
            dict set points $cell $corner [concat [dict get $points $cell $corner] [list $point]]
        } else {
            dict set points $cell $corner [list $point]
        }
    }
    return $points
}

set drive_points [read_drive_points [file join $root tests cases sizing_drive_points.txt]]

# Stands in for the drive runs: each scan reads the table from its start and
# stops at the first width within the bound, as the deck does.
proc table_scans {table starts} {
    set scans [dict create]
    dict for {name corners} $starts {
        dict for {corner start} $corners {
            set points {}
            foreach point [lrange [dict get $table $name $corner] $start end] {
                lappend points $point
                if {[sizing::holds [sizing::drive $name rule] [lindex $point 1]]} { break }
            }
            dict set scans $name $corner $points
        }
        lappend ::scan_rounds [dict keys $corners]
    }
    return $scans
}

# Level sweeps of full swing over the widths of the table, with its drive
# figures at the drive corners for the full sweep
proc table_sweeps {table name {drive 0}} {
    set widths [lmap point [dict get $table $name tt] {lindex $point 0}]
    set sweeps [pass_sweeps $widths 100.0]
    if {$drive} {
        foreach corner [sizing::drive $name corners] {
            dict set sweeps $corner [lmap level [dict get $sweeps $corner] point [dict get $table $name $corner] {
                list [lindex $level 0] [dict merge [lindex $level 1] [lindex $point 1]]
            }]
        }
    }
    return $sweeps
}

# The widths that the full sweep and the scan choose, and the rounds of scans
proc both_choices {table name} {
    set ::scan_rounds {}
    set widths [lmap point [dict get $table $name tt] {lindex $point 0}]
    set full   [chosen $name [table_sweeps $table $name 1]]
    set sweeps [table_sweeps $table $name]
    set starts [dict create $name [dict create tt 0 ss 0]]
    set first  [table_scans $table $starts]
    set evaluated [sizing::drive_search [list $name] $widths [dict create $name $sweeps] $first \
        [list table_scans $table]]
    set rows [sizing::evaluated_rows [dict get $evaluated $name]]
    set index [sizing::choose $name $sweeps $rows]
    return [list $full [lindex $widths $index] $::scan_rounds]
}

test sizing-13.1 {the committed drive points read back, 31 widths at each corner of both cells} -body {
    lmap cell {dsm_xnor2_2 dsm_buf_4} {
        lmap corner {tt ss} {llength [dict get $drive_points $cell $corner]}
    }
} -result {{31 31} {31 31}}

test sizing-13.2 {a garbled drive point fails} -setup {
    set path [file join $runs garbled_points.txt]
    file mkdir $runs
    set channel [open $path w]
    puts $channel "dsm_xnor2_2    tt      0.420   8.387641e-01  fast"
    close $channel
} -body {
    read_drive_points $path
} -returnCodes error -result {garbled drive point 'dsm_xnor2_2    tt      0.420   8.387641e-01  fast'}

test sizing-13.3 {XNOR, the scan and the full sweep choose 1.320, ss scanning on in a second round} -body {
    both_choices $drive_points dsm_xnor2_2
} -result {1.320 1.320 {{tt ss} ss}}

# The buffer's fall ratio rises again between 1.14 and 1.38 um at tt, so a
# search that assumed it falls with width could pass over a width within bound.
test sizing-13.4 {buffer, the scan and the full sweep choose 0.840 though the ratio does not fall with width} -body {
    both_choices $drive_points dsm_buf_4
} -result {0.840 0.840 {{tt ss} ss}}

test sizing-13.5 {a ratio that meets, misses and meets again gives the first width, as the full sweep} -body {
    set table [dict create probe [dict create]]
    foreach corner {tt ss} {
        dict set table probe $corner [lmap width {0.420 0.480 0.540 0.600} fall {1.30 1.19 1.21 1.10} {
            list $width [dict create rise_ratio 0.8 fall_ratio $fall]
        }]
    }
    sizing::cell probe [dict get $sizing::cells dsm_xnor2_2]
    both_choices $table probe
} -cleanup {
    dict unset ::sizing::cells probe
} -result {0.480 0.480 {{tt ss}}}

test sizing-13.6 {a corner that misses at the stop of the other scans on, in either order} -body {
    set table [dict create probe [dict create]]
    dict set table probe tt [lmap width {0.420 0.480 0.540} fall {1.30 1.19 1.10} {
        list $width [dict create rise_ratio 0.8 fall_ratio $fall]
    }]
    dict set table probe ss [lmap width {0.420 0.480 0.540} fall {1.19 1.21 1.15} {
        list $width [dict create rise_ratio 0.8 fall_ratio $fall]
    }]
    sizing::cell probe [dict get $sizing::cells dsm_xnor2_2]
    set forward [both_choices $table probe]
    set swapped [dict create probe [dict create tt [dict get $table probe ss] ss [dict get $table probe tt]]]
    list $forward [both_choices $swapped probe]
} -cleanup {
    dict unset ::sizing::cells probe
} -result {{0.540 0.540 {{tt ss} ss tt}} {0.540 0.540 {{tt ss} tt ss}}}

test sizing-13.7 {a width that misses the levels rule moves every scan on} -body {
    set table [dict create probe [dict create]]
    foreach corner {tt ss} {
        dict set table probe $corner [lmap width {0.420 0.480 0.540} fall {1.30 1.19 1.10} {
            list $width [dict create rise_ratio 0.8 fall_ratio $fall]
        }]
    }
    sizing::cell probe [dict get $sizing::cells dsm_xnor2_2]
    set widths {0.420 0.480 0.540}
    set sweeps [pass_sweeps $widths 100.0 sf 0.480 89.99]
    set starts [dict create probe [dict create tt 0 ss 0]]
    set ::scan_rounds {}
    set evaluated [sizing::drive_search probe $widths [dict create probe $sweeps] \
        [table_scans $table $starts] [list table_scans $table]]
    list [lindex $widths [sizing::choose probe $sweeps [sizing::evaluated_rows [dict get $evaluated probe]]]] \
        $::scan_rounds
} -cleanup {
    dict unset ::sizing::cells probe
} -result {0.540 {{tt ss} {tt ss}}}

test sizing-13.8 {a scan that reaches the greatest width without meeting fails, naming the corner} -body {
    set table [dict create probe [dict create]]
    foreach corner {tt ss} last {1.1999 1.2001} {
        dict set table probe $corner [lmap width {0.420 0.480} fall [list 1.30 $last] {
            list $width [dict create rise_ratio 0.8 fall_ratio $fall]
        }]
    }
    sizing::cell probe [dict get $sizing::cells dsm_xnor2_2]
    set starts [dict create probe [dict create tt 0 ss 0]]
    sizing::drive_search probe {0.420 0.480} [dict create probe [pass_sweeps {0.420 0.480} 100.0]] \
        [table_scans $table $starts] [list table_scans $table]
} -cleanup {
    dict unset ::sizing::cells probe
} -returnCodes error -result {sizing: probe: no Wn from 0.420 to 0.480 um keeps the rise and fall drive ratios at 1.2 or less at ss}

# ngspice output of a drive scan
proc drive_output {args} {
    set lines [list "Circuit: dsm_xnor2_2 drive bench"]
    foreach {width rise fall} $args {
        lappend lines "width = $width" "rise_ratio = $rise" "fall_ratio = $fall"
    }
    return "[join $lines \n]\n"
}

proc scan_check {start output} {
    set widths {0.420 0.480 0.540}
    set points [sizing::parse_sweep $output {rise_ratio fall_ratio} $widths 1]
    sizing::scan_met $widths $start [sizing::drive dsm_xnor2_2 rule] $points
}

test sizing-13.9 {a scan that stops at 1.2 or less meets, one at 1.2001 that stops fails} -body {
    list [scan_check 0 [drive_output 0.42 0.8 1.3 0.48 0.8 1.2]] \
        [catch {scan_check 0 [drive_output 0.42 0.8 1.3 0.48 0.8 1.2001]} message] $message
} -result {1 1 {sizing: the drive run stopped at 0.480 um, which is past the bound}}

test sizing-13.10 {a scan that runs on past a width within the bound fails} -body {
    scan_check 0 [drive_output 0.42 0.8 1.1999 0.48 0.8 1.1]
} -returnCodes error -result {sizing: the drive run went on past 0.420 um, which is within the bound}

test sizing-13.11 {a scan that skips a width fails} -body {
    scan_check 0 [drive_output 0.42 0.8 1.3 0.54 0.8 1.1]
} -returnCodes error -result {sizing: the drive run ran 0.540 um where the scan needs 0.480 um}

test sizing-13.12 {a scan from a later start reads from that width} -body {
    list [scan_check 1 [drive_output 0.48 0.8 1.1]] \
        [catch {scan_check 1 [drive_output 0.42 0.8 1.1]} message] $message
} -result {1 1 {sizing: the drive run ran 0.420 um where the scan needs 0.480 um}}

test sizing-13.13 {a scan that misses up to the greatest width is read as not met} -body {
    scan_check 1 [drive_output 0.48 0.8 1.3 0.54 1.25 1.1]
} -result 0

test sizing-13.14 {a scan that printed nothing, or a width of no sweep, fails} -body {
    list [catch {sizing::scan_met {0.420} 0 [sizing::drive dsm_xnor2_2 rule] {}} message] $message \
        [catch {scan_check 0 [drive_output 0.45 0.8 1.1]} message] $message
} -result {1 {sizing: the drive run printed no width} 1 {sizing: width 0.45 ran, which is none of the widths given}}

test sizing-13.15 {a garbled drive ratio fails} -body {
    scan_check 0 [drive_output 0.42 0.8 slow]
} -returnCodes error -result {sizing: garbled line 'fall_ratio = slow'}

test sizing-13.16 {a drive corner without its scan fails} -body {
    sizing::drive_search dsm_and2_2 {0.420} [dict create dsm_and2_2 [pass_sweeps {0.420} 100.0]] \
        [dict create dsm_and2_2 [dict create tt [list [list 0.420 {rise_ratio 0.5 fall_ratio 0.5}]]]] {}
} -returnCodes error -result {sizing: dsm_and2_2 has no drive scan at ss}

test sizing-13.17 {a width the scan did not run does not meet the drive rule} -body {
    set sweeps [pass_sweeps {0.420 0.480} 100.0]
    set rows [dict create tt {0.480 {rise_ratio 0.5 fall_ratio 0.5}} ss {0.480 {rise_ratio 0.5 fall_ratio 0.5}}]
    chosen_index dsm_and2_2 $sweeps $rows
} -result 1

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

test sizing-10.1 {the committed tables read back, one width and full levels at every corner} -body {
    lmap name $names {
        set rows [sizing::read_table $name [table_text $name]]
        list $name [lsort -unique [lmap {corner row} $rows {dict get $row width}]] \
            [lsort -unique [lmap {corner row} $rows {dict get $row full}]]
    }
} -result {{dsm_and2_2 1.080 yes} {dsm_buf_4 0.840 yes} {dsm_fa_2 0.420 yes} {dsm_inv_2 1.200 yes}\
    {dsm_xnor2_2 1.320 yes} {dsm_xor2_2 0.420 yes}}

test sizing-10.2 {a table without its ss row fails} -body {
    sizing::read_table dsm_inv_2 [regsub -line {^ss .*$} [table_text dsm_inv_2] {}]
} -returnCodes error -result {sizing: table of dsm_inv_2 has no ss row}

test sizing-10.3 {a table with a garbled width fails} -body {
    sizing::read_table dsm_inv_2 [regsub -line {^(tt\s+)1\.2} [table_text dsm_inv_2] {\1I.2}]
} -returnCodes error -result {sizing: table of dsm_inv_2 has width 'I.200' at tt}

test sizing-10.4 {a table with two tt rows fails} -body {
    set text [table_text dsm_inv_2]
    regexp -line {^tt .*$} $text row
    sizing::read_table dsm_inv_2 "$text$row\n"
} -returnCodes error -result {sizing: table of dsm_inv_2 has two tt rows}

# The rule paragraph is reflowed by the driver, so a line of it may begin with
# a corner name once a rule's wording changes.
test sizing-10.5 {a paragraph line that begins with a corner name is not a row} -body {
    set text [table_text dsm_inv_2]
    set wrapped [string map {"VDD/2 at tt is chosen." "VDD/2 at\ntt is chosen."} $text]
    if {$wrapped eq $text} {
        error "the rule paragraph of the inverter table has changed"
    }
    dict get [sizing::read_table dsm_inv_2 $wrapped] tt width
} -result 1.200

# -----------------------------------------------------------------------------
# Second simulation of VM
# -----------------------------------------------------------------------------

# Twelve operating points halve the input range from 0 to VDD, to 0.12 mV. Wn
# is set by its .param line, not by alterparam as in the driver.
proc bisection_deck {text wn} {
    set control {.control
op
let vdd = v(vpwr)
set lo = 0
set hi = "$&vdd"
repeat 12
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alter va dc = $mid
  op
  if v(y) > v(a)
    set lo = $mid
  else
    set hi = $mid
  end
end
let vm_mv = ($lo + $hi) * 500
print vm_mv
.endc}
    if {[regsub -line {^\.param[ \t]+wn[ \t]*=.*$} $text ".param wn = $wn" text] != 1} {
        error "bench deck has no wn line"
    }
    set first [string first ".control\n" $text]
    set last  [string first ".endc\n" $text]
    if {$first < 0 || $last < $first} {
        error "bench deck has no control block"
    }
    return [string replace $text $first [expr {$last + 4}] $control]
}

# VM of a corner row of a table, found by its column heading
proc table_vm {name corner} {
    set column [lsearch -exact [lmap column [sizing::spec $name corner_columns] {lindex $column 0}] \
        "VM (mV)"]
    if {$column < 0} {
        error "$name has no VM column"
    }
    foreach line [split [table_text $name] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $corner} {
            return [lindex $fields [expr {$column + 2}]]
        }
    }
    error "table of $name has no $corner row"
}

test sizing-11.1 {VM of the inverter table at tt agrees with an operating-point bisection} -body {
    set wn    [dict get [sizing::read_table dsm_inv_2 [table_text dsm_inv_2]] tt width]
    set text  [sizing::fill_deck [deck_text dsm_inv_2] [sizing::library] tt \
        [sizing::spec dsm_inv_2 fixed] $wn]
    set path  [ngspice::prepare_run [file join $runs bisection] inv2_bisection.sp \
        [bisection_deck $text $wn]]
    set output [dict get [ngspice::run_decks [list $path] 1] $path]
    set vm_mv [lindex [dict get [ngspice::figures $output vm_mv] vm_mv] 0]
    set table [table_vm dsm_inv_2 tt]
    if {abs($vm_mv - $table) > 2.0} {
        error [format "bisection VM %.2f mV, table VM %s mV" $vm_mv $table]
    }
    format "within 2 mV"
} -result {within 2 mV}

# -----------------------------------------------------------------------------
# Tables against the cells
# -----------------------------------------------------------------------------

test sizing-12.1 {dsm_inv_2, the schematic carries the widths of the table and bounds} -body {
    schematic_misses dsm_inv_2
} -result {}

test sizing-12.2 {dsm_xnor2_2, the schematic carries the widths of the table and bounds} -body {
    schematic_misses dsm_xnor2_2
} -result {}

test sizing-12.3 {dsm_and2_2, the schematic carries the widths of the table and bounds} -body {
    schematic_misses dsm_and2_2
} -result {}

test sizing-12.4 {dsm_buf_4, the schematic carries the widths of the table and bounds} -body {
    schematic_misses dsm_buf_4
} -result {}

test sizing-12.5 {dsm_xor2_2, the schematic carries the widths of the table and bounds} -body {
    schematic_misses dsm_xor2_2
} -result {}

test sizing-12.6 {dsm_inv_2, the layout carries the widths of the table and bounds} -body {
    layout_misses dsm_inv_2
} -result {}

test sizing-12.7 {dsm_xnor2_2, the layout carries the widths of the table and bounds} -body {
    layout_misses dsm_xnor2_2
} -result {}

test sizing-12.8 {dsm_and2_2, the layout carries the widths of the table and bounds} -body {
    layout_misses dsm_and2_2
} -result {}

test sizing-12.9 {dsm_buf_4, the layout carries the widths of the table and bounds} -body {
    layout_misses dsm_buf_4
} -result {}

test sizing-12.10 {dsm_xor2_2, the layout carries the widths of the table and bounds} -body {
    layout_misses dsm_xor2_2
} -result {}

test sizing-12.11 {dsm_inv_2, the bench circuit is the schematic's} -body {
    bench_misses dsm_inv_2
} -result {}

test sizing-12.12 {dsm_xnor2_2, the bench circuit is the schematic's} -body {
    bench_misses dsm_xnor2_2
} -result {}

test sizing-12.13 {dsm_and2_2, the bench circuit is the schematic's} -body {
    bench_misses dsm_and2_2
} -result {}

test sizing-12.14 {dsm_buf_4, the bench circuit is the schematic's} -body {
    bench_misses dsm_buf_4
} -result {}

test sizing-12.15 {dsm_xor2_2, the bench circuit is the schematic's} -body {
    bench_misses dsm_xor2_2
} -result {}

test sizing-12.16 {dsm_fa_2, the schematic carries the widths of the table and bounds} -body {
    schematic_misses dsm_fa_2
} -result {}

test sizing-12.17 {dsm_fa_2, the layout carries the widths of the table and bounds} -body {
    layout_misses dsm_fa_2
} -result {}

test sizing-12.18 {dsm_fa_2, the bench circuit is the schematic's} -body {
    bench_misses dsm_fa_2
} -result {}


cleanupTests
