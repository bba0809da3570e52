# =============================================================================
# sizing.test  Tests of the dsm_inv_2 sizing bench
# =============================================================================

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench inv2_sizing.tcl]

proc output {args} {
    return "Circuit: dsm_inv_2 sizing bench\n[join $args \n]\n"
}

proc levels {vol_mv voh_mv} {
    return [dict create vdd_mv 500.0 vm_mv 250.0 vol_mv $vol_mv voh_mv $voh_mv]
}

# -----------------------------------------------------------------------------
# Width rule
# -----------------------------------------------------------------------------

test sizing-1.1 {VM 10.1 mV above VDD/2 is not chosen} -body {
    sizing::choose_width {{0.420 260.1}} 500.0 10.0
} -returnCodes error -match glob -result {*no width puts VM within*}

test sizing-1.2 {VM 9.9 mV above VDD/2 is chosen} -body {
    sizing::choose_width {{0.420 259.9}} 500.0 10.0
} -result 0.420

test sizing-1.3 {VM 10.1 mV below VDD/2 is not chosen} -body {
    sizing::choose_width {{0.420 239.9}} 500.0 10.0
} -returnCodes error -match glob -result {*no width puts VM within*}

test sizing-1.4 {VM 9.9 mV below VDD/2 is chosen} -body {
    sizing::choose_width {{0.420 240.1}} 500.0 10.0
} -result 0.420

test sizing-1.5 {a width past the limit gives way to the next one inside} -body {
    sizing::choose_width {{1.140 260.1} {1.200 259.9} {1.260 258.0}} 500.0 10.0
} -result 1.200

test sizing-1.6 {the least meeting width wins, ascending} -body {
    sizing::choose_width {{1.200 255.0} {1.260 252.0}} 500.0 10.0
} -result 1.200

test sizing-1.7 {the least meeting width wins, descending} -body {
    sizing::choose_width {{1.260 252.0} {1.200 255.0}} 500.0 10.0
} -result 1.200

test sizing-1.8 {no width tried is an error} -body {
    sizing::choose_width {} 500.0 10.0
} -returnCodes error -result {sizing: no width was tried}

test sizing-1.9 {steps sit on the 5 nm grid} -body {
    list [sizing::step_width 0] [sizing::step_width 14] [sizing::step_width 30] [sizing::snap 1.2012]
} -result {0.420 1.260 2.220 1.200}

# -----------------------------------------------------------------------------
# Full levels
# -----------------------------------------------------------------------------

test sizing-2.1 {VOL 50.1 mV at 500 mV lacks full levels} -body {
    sizing::full_levels 50.1 499.0 500.0
} -result 0

test sizing-2.2 {VOL 49.9 mV at 500 mV keeps full levels} -body {
    sizing::full_levels 49.9 499.0 500.0
} -result 1

test sizing-2.3 {VOH 449.9 mV at 500 mV lacks full levels} -body {
    sizing::full_levels 1.0 449.9 500.0
} -result 0

test sizing-2.4 {VOH 450.1 mV at 500 mV keeps full levels} -body {
    sizing::full_levels 1.0 450.1 500.0
} -result 1

test sizing-2.5 {one corner with VOL 50.1 mV is named} -body {
    sizing::failing_corners [dict create \
        tt [levels 0.001 499.9] ss [levels 0.001 499.9] ff [levels 0.003 499.9] \
        sf [levels 50.1 499.9] fs [levels 0.225 500.0]]
} -result sf

# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------

test sizing-3.1 {figures are read} -body {
    sizing::parse_figures [output "vm = 2.596e-01" "vm_mv = 2.596e+02" "vol_mv = 1.0e-03"] {vm_mv vol_mv}
} -result {vm_mv 259.6 vol_mv 0.001}

test sizing-3.2 {a missing figure is an error} -body {
    sizing::parse_figures [output "vm_mv = 2.596e+02"] {vm_mv vol_mv}
} -returnCodes error -result {sizing: ngspice printed no vol_mv}

test sizing-3.3 {a garbled figure line is an error} -body {
    sizing::parse_figures [output "vm_mv = 2.59x6e+02" "vol_mv = 1.0e-03"] {vm_mv vol_mv}
} -returnCodes error -match glob -result {sizing: garbled line*}

test sizing-3.4 {a figure that is not a number is an error} -body {
    sizing::parse_figures [output "vm_mv = nan" "vol_mv = 1.0e-03"] {vm_mv vol_mv}
} -returnCodes error -match glob -result {sizing: garbled line*}

test sizing-3.5 {a figure printed twice is an error} -body {
    sizing::parse_figures [output "vm_mv = 2.5e+02" "vm_mv = 2.6e+02"] {vm_mv}
} -returnCodes error -result {sizing: vm_mv printed twice}

test sizing-3.6 {an ngspice error line fails the run} -body {
    sizing::parse_figures [output "Error: no such vector vm" "vm_mv = 2.5e+02"] {vm_mv}
} -returnCodes error -match glob -result {*ngspice reported*}

# -----------------------------------------------------------------------------
# Deck and table
# -----------------------------------------------------------------------------

test sizing-4.1 {the deck is filled per corner and holds no machine path} -body {
    set text [sizing::read_file [file join $root bench inv2_sizing.sp]]
    set filled [sizing::fill_deck $text /pdk/models.spice sf 1.200 0.420]
    list [string match {*$PDK_ROOT/sky130A/*} $text] [regexp {/(tmp|work|root|opt)/} $text] \
        [regexp -line {^\.lib /pdk/models\.spice sf$} $filled] \
        [regexp -line {^\.param wn  = 1\.200$} $filled] \
        [regexp -line {^\.param wp  = 0\.420$} $filled] \
        [expr {[llength [split $text \n]] == [llength [split $filled \n]]}]
} -result {1 0 1 1 1 1}

test sizing-4.2 {a deck without its wn line is an error} -body {
    sizing::fill_deck ".lib \$PDK_ROOT/x.spice tt\n.param wp = 0.42\n" /pdk/models.spice tt 1.2 0.42
} -returnCodes error -result {sizing: deck has 0 wn lines, not one}

test sizing-4.3 {a table without its ss row is an error} -body {
    sizing::read_table [join {
        "tt      1.200    0.420    259.6    0.001     499.998   yes"
        "ff      1.200    0.420    254.4    0.003     499.996   yes"
        "sf      1.200    0.420    158.0    0.000     499.903   yes"
        "fs      1.200    0.420    357.4    0.225     500.000   yes"
    } \n]
} -returnCodes error -result {sizing: table has no ss row}

# -----------------------------------------------------------------------------
# Second simulation of VM
# -----------------------------------------------------------------------------

# Twelve operating points halve the input range from 0 to VDD, to 0.12 mV.
proc bisection_deck {text} {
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
    set first [string first ".control\n" $text]
    set last  [string first ".endc\n" $text]
    if {$first < 0 || $last < $first} {
        error "bench deck has no control block"
    }
    return [string replace $text $first [expr {$last + 4}] $control]
}

test sizing-5.1 {VM of the table at tt agrees with an operating-point bisection} -body {
    set table [sizing::read_table [sizing::read_file [file join $root cells dsm_inv_2 sizing.rst]]]
    set row   [dict get $table tt]
    set text  [sizing::read_file [file join $root bench inv2_sizing.sp]]
    set text  [sizing::fill_deck $text [sizing::library] tt [dict get $row wn] [dict get $row wp]]
    set path  [sizing::prepare_run [file join $root build sizing check] inv2_bisection.sp \
        [bisection_deck $text]]
    set vm_mv [dict get [sizing::run_decks [list $path] vm_mv 1] $path vm_mv]
    set difference [expr {abs($vm_mv - [dict get $row vm_mv])}]
    if {$difference > 2.0} {
        error [format "bisection VM %.2f mV, table VM %.1f mV" $vm_mv [dict get $row vm_mv]]
    }
    format "within 2 mV"
} -result {within 2 mV}

# -----------------------------------------------------------------------------
# Table against the cell
# -----------------------------------------------------------------------------

# The schematic and the layout must carry the widths that the table chose.
test sizing-6.1 {the CDL and the layout use the widths of the table} -body {
    set row [dict get [sizing::read_table [sizing::read_file \
        [file join $root cells dsm_inv_2 sizing.rst]]] tt]
    set cdl [sizing::read_file [file join $root cells dsm_inv_2 dsm_inv_2.cdl]]
    set widths {}
    foreach {-> model width} [regexp -all -inline -line \
            {^X\S+\s+(?:\S+\s+){4}(\S+)\s+W=(\S+)} $cdl] {
        dict lappend widths $model $width
    }
    namespace eval ::dsm {}
    source [file join $root cells dsm_inv_2 dsm_inv_2.tcl]
    list [lsort -unique -real [dict get $widths sky130_fd_pr__nfet_01v8_lvt]] \
         [lsort -unique -real [dict get $widths sky130_fd_pr__pfet_01v8]] \
         [expr {$dsm_inv_2::nfet_width == [dict get $row wn]}] \
         [expr {$dsm_inv_2::pfet_width == [dict get $row wp]}] \
         [expr {[lindex [dict get $widths sky130_fd_pr__nfet_01v8_lvt] 0] == [dict get $row wn]}]
} -result {1.20 0.42 1 1 1}

cleanupTests
