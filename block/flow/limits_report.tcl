# =============================================================================
# limits_report.tcl  Slew and capacitance report of OpenSTA
# =============================================================================

# Writes OpenSTA's worst max slew and max capacitance pin at each corner, and
# the antenna count, in the form that block/flow/judge.tcl reads. The worst
# pin meets its limit only if every pin does.
proc limits_report {path corners antenna_violations} {
    set channel [open $path w]
    close $channel
    foreach corner $corners {
        set channel [open $path a]
        puts $channel "corner $corner"
        close $channel
        sta::redirect_file_append_begin $path
        report_check_types -max_slew -max_capacitance -corner $corner -digits 3
        sta::redirect_file_end
    }
    set channel [open $path a]
    puts $channel "antenna_violations $antenna_violations"
    puts $channel "end"
    close $channel
}
