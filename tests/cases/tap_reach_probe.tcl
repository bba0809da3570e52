# =============================================================================
# tap_reach_probe.tcl  Magic probe of the LU.2 and LU.3 tap reach
# =============================================================================

# Draws one tap contact, a 0.17 um square centred at x = 0, and a diffusion
# strip whose far edge lies a given distance beyond the contact edge, then
# counts the latch-up errors of the kit's full rules. The well is a band
# 5.44 um tall, as two flipped rows share it, and the strip sits either
# level with the tap or 4 um above it, at the far side of the band. The
# distances come in DSM_PROBE_BEYOND as a list in um.

proc probe {kind beyond rise} {
    set name probe_${kind}_${rise}_[string map {. _} $beyond]
    magic::load $name -force
    magic::snap internal
    set far [expr {0.085 + $beyond}]
    set right [expr {$far + 2}]um

    # well band from y = -0.5 to 4.94 um
    if {$kind eq "ntap"} {
        magic::box values -2um -0.5um $right 4.94um
        magic::paint nwell
        set tap ntap
        set diffusion pdiff
        set rule LU.3
    } else {
        magic::box values -2um -3um $right -0.5um
        magic::paint nwell
        magic::box values -2um 4.94um $right 7.5um
        magic::paint nwell
        set tap ptap
        set diffusion ndiff
        set rule LU.2
    }

    # tap with its contact
    magic::box values -0.085um 0um 0.085um 0.43um
    magic::paint $tap
    magic::box values -0.085um 0.13um 0.085um 0.30um
    magic::paint ${tap}c

    # diffusion strip ending at the probed distance
    magic::box values [expr {$far - 0.5}]um ${rise}um ${far}um [expr {$rise + 0.42}]um
    magic::paint $diffusion

    magic::drc style drc(full)
    magic::drc check
    magic::drc catchup
    set count 0
    foreach {why boxes} [magic::drc listall why] {
        if {[string match "*($rule)*" $why]} {
            incr count [llength $boxes]
        }
    }
    puts "tap_reach_probe: $kind $rise $beyond $count"
}

if {[catch {
    foreach beyond $::env(DSM_PROBE_BEYOND) {
        foreach kind {ptap ntap} {
            foreach rise {0 4} {
                probe $kind $beyond $rise
            }
        }
    }
} message]} {
    puts "tap_reach_probe: error $message"
}
puts "tap_reach_probe: done"
quit -noprompt
