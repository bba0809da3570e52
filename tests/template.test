# =============================================================================
# template.test  Row template and device generators
# =============================================================================

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech dsm_template.tcl]

proc shapes_of {layer} {
    set found {}
    foreach shape [dict get [dsm::current] shapes] {
        if {[lindex $shape 0] eq $layer} { lappend found [lrange $shape 1 end] }
    }
    return $found
}

# -----------------------------------------------------------------------------
# Cell width
# -----------------------------------------------------------------------------

test width-1 {three sites are a legal width} -body {
    dsm::cell_begin probe 1.38
    dict get [dsm::current] sites
} -result 3

test width-2 {a width one grid step past three sites fails} -body {
    dsm::cell_begin probe 1.385
} -returnCodes error -match glob -result {*not a whole number of 0.46 um sites}

test width-3 {a width one grid step short of one site fails} -body {
    dsm::cell_begin probe 0.455
} -returnCodes error -match glob -result {*not a whole number*}

test width-4 {a garbled width fails} -body {
    dsm::cell_begin probe wide
} -returnCodes error -match glob -result {*is not a length}

test width-5 {a zero width fails} -body {
    dsm::cell_begin probe 0
} -returnCodes error -match glob -result {*is not a length}

# -----------------------------------------------------------------------------
# Template shapes
# -----------------------------------------------------------------------------

test rails-1 {rails are 0.96 um of met1 centred on both edges} -body {
    dsm::cell_begin probe 0.92
    shapes_of met1
} -result {{0.0 -0.48 0.92 0.48} {0.0 4.96 0.92 5.92}}

test rails-2 {one rail contact a site on each rail} -body {
    dsm::cell_begin probe 0.92
    llength [shapes_of mcon]
} -result 4

test wells-1 {the n-well edge lies at 2.72 um} -body {
    dsm::cell_begin probe 0.46
    shapes_of nwell
} -result {{0.0 2.72 0.46 5.44}}

test hints-1 {implants run edge to edge and 0.19 um past the rails} -body {
    dsm::cell_begin probe 0.46
    lsort [lmap hint [dict get [dsm::current] hints] {lindex $hint 0}]
} -result {LVTN NSDM PSDM STDCELL}

test hints-2 {a tap band splits the template implant} -body {
    dsm::cell_begin probe 0.92
    dsm::implant_band PSDM 0.19 0.87
    lsort -index 2 -real [lsearch -all -inline -index 0 [dict get [dsm::current] hints] NSDM]
} -result {{NSDM 0 -0.19 0.92 0.19} {NSDM 0 0.87 0.92 2.72}}

# -----------------------------------------------------------------------------
# Edge keep-outs
# -----------------------------------------------------------------------------

test keep-1 {diffusion at its keep-out is accepted} -body {
    dsm::cell_begin probe 1.38
    dsm::rect ndiff 0.135 0.40 1.245 0.82
} -result {0.135 0.4 1.245 0.82}

test keep-2 {diffusion one grid step inside the keep-out fails} -body {
    dsm::cell_begin probe 1.38
    dsm::rect ndiff 0.13 0.40 1.245 0.82
} -returnCodes error -match glob -result {*comes within 0.135 um of the edge*}

test keep-3 {the right edge is held too} -body {
    dsm::cell_begin probe 1.38
    dsm::rect li1 0.50 1.00 1.30 1.20
} -returnCodes error -match glob -result {*comes within 0.085 um*}

test keep-4 {the top edge is held too} -body {
    dsm::cell_begin probe 1.38
    dsm::rect poly 0.40 5.00 0.55 5.34
} -returnCodes error -match glob -result {*comes within 0.105 um*}

test keep-5 {a poly contact keeps room for its npc} -body {
    dsm::cell_begin probe 1.38
    dsm::poly_contact 0.23 2.465
} -returnCodes error -match glob -result {*comes within 0.235 um*}

test keep-6 {met1 is refused outside the rails} -body {
    dsm::cell_begin probe 1.38
    dsm::rect met1 0.5 1.0 0.9 1.5
} -returnCodes error -match glob -result {*kept for the rails*}

test grid-1 {a coordinate off the 5 nm grid fails} -body {
    dsm::cell_begin probe 1.38
    dsm::rect li1 0.5002 1.0 0.9 1.5
} -returnCodes error -match glob -result {*off the 0.005 um grid}

# -----------------------------------------------------------------------------
# Pins on tracks
# -----------------------------------------------------------------------------

test pin-1 {a pin over crossing (0, 7) is accepted} -body {
    dsm::cell_begin probe 1.38
    dsm::pin A input 0.145 2.385 0.405 2.715
} -result {{0 7}}

test pin-2 {a pin one grid step off its track fails} -body {
    dsm::cell_begin probe 1.38
    dsm::pin A input 0.15 2.385 0.405 2.715
} -returnCodes error -match glob -result {*covers no track crossing}

test pin-3 {a pin on track 1, under the rail band, fails} -body {
    dsm::cell_begin probe 1.38
    dsm::pin A input 0.145 0.425 0.405 0.595
} -returnCodes error -match glob -result {*covers no track crossing}

test pin-4 {a pin on track 14, under the rail band, fails} -body {
    dsm::cell_begin probe 1.38
    dsm::pin A input 0.145 4.845 0.405 5.015
} -returnCodes error -match glob -result {*covers no track crossing}

test pin-5 {a pin on tracks 2 and 13 covers both crossings} -body {
    dsm::cell_begin probe 1.38
    dsm::pin Y output 0.605 0.765 0.775 4.675
} -result {{1 2} {1 3} {1 4} {1 5} {1 6} {1 7} {1 8} {1 9} {1 10} {1 11} {1 12} {1 13}}

test pin-6 {a signal pin becomes a port after the rails} -body {
    dsm::cell_begin probe 1.38
    dsm::pin A input 0.145 2.385 0.405 2.715
    dict get [dsm::current] ports
} -result {VGND VPWR VNB VPB A}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

test mos-1 {a 0.42 um nfet is accepted} -body {
    dsm::cell_begin probe 1.38
    dict get [dsm::mos nfet 0.135 0.40 0.42 {c g c}] gates
} -result {{0.4 0.55}}

test mos-2 {a device one grid step narrower than 0.42 um fails} -body {
    dsm::cell_begin probe 1.38
    dsm::mos pfet 0.135 4.62 0.415 {c g c}
} -returnCodes error -match glob -result {*pfet width 0.415 um is narrower than 0.42 um}

test mos-3 {the study's 0.36 um nfet fails} -body {
    dsm::cell_begin probe 1.38
    dsm::mos nfet 0.135 0.40 0.36 {c g c}
} -returnCodes error -match glob -result {*narrower than 0.42 um}

test mos-4 {two fingers fill three sites to the keep-outs} -body {
    dsm::cell_begin probe 1.38
    dict get [dsm::mos nfet 0.135 0.40 1.26 {c g c g c}] diff
} -result {0.135 0.4 1.245 1.66}

test mos-5 {contact squares fit the column at a 0.34 um pitch} -body {
    dsm::cell_begin probe 1.38
    lindex [dict get [dsm::mos nfet 0.135 0.40 1.26 {c g c g c}] contacts] 0
} -result {0.175 0.605 0.345 1.455}

test mos-6 {a bounded drain contact stays inside its bounds} -body {
    dsm::cell_begin probe 1.38
    lindex [dict get [dsm::mos nfet 0.135 0.40 0.42 {c g {c 0.51 9}}] contacts] 1
} -result {0.605 0.55 0.775 0.72}

test mos-7 {an unknown device kind fails} -body {
    dsm::cell_begin probe 1.38
    dsm::mos nokit 0.135 0.40 0.42 {c g c}
} -returnCodes error -match glob -result {*unknown device kind 'nokit'}

test mos-8 {a row that starts with a gate fails} -body {
    dsm::cell_begin probe 1.38
    dsm::mos nfet 0.135 0.40 0.42 {g c}
} -returnCodes error -match glob -result {*starts with a contact}

test tap-1 {a tap just under the least area fails} -body {
    dsm::cell_begin probe 0.92
    dsm::tap ptap 0.375 0.315 0.545 0.725
} -returnCodes error -match glob -result {*area is under*}

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

test const-1 {a known constant is returned} -body {
    dsm::const row_height
} -result 5.44

test const-2 {a missing layer constant fails} -body {
    dsm::const met7_space
} -returnCodes error -result {dsm: no layer constant 'met7_space'}

test const-3 {a layer with no Magic type fails} -body {
    dsm::cell_begin probe 0.46
    dsm::rect hvtp 0.2 1.0 0.3 1.2
} -returnCodes error -result {dsm: no layer constant for layer 'hvtp'}

test const-4 {a constant removed from the table fails where it is used} -body {
    set saved $dsm::const(least_width)
    unset dsm::const(least_width)
    dsm::cell_begin probe 1.38
    set code [catch {dsm::mos nfet 0.135 0.40 0.42 {c g c}} message]
    set dsm::const(least_width) $saved
    list $code $message
} -result {1 {dsm: no layer constant 'least_width'}}

# -----------------------------------------------------------------------------
# Saved layouts
# -----------------------------------------------------------------------------

# Magic saves property-set mask hints with no values; the build fills them in,
# and the GDS and LEF are written from the saved file.
foreach name {dsm_inv_2 dsm_tap_1 dsm_tie_1} {
    test views-$name "the saved $name.mag carries every implant hint" -body {
        source [file join $root cells $name $name.tcl]
        $name
        set expected [dict create]
        foreach hint [dict get [dsm::current] hints] {
            lassign $hint layer x0 y0 x1 y1
            foreach value [list $x0 $y0 $x1 $y1] {
                dict lappend expected $layer [expr {round($value / 0.005)}]
            }
        }
        set channel [open [file join $root build mag $name.mag]]
        set text [read $channel]
        close $channel
        if {![regexp -line {^magscale 1 2$} $text]} {
            error "$name.mag is not in 5 nm units"
        }
        set wrong {}
        dict for {layer values} $expected {
            if {![regexp -line "^string MASKHINTS_$layer (.*)\$" $text -> saved]
                    || $saved ne [join $values]} {
                lappend wrong $layer
            }
        }
        set wrong
    } -result {}
}

cleanupTests
