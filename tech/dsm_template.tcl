# =============================================================================
# dsm_template.tcl  Row template and device generators of the dsm cells
# =============================================================================

source [file join [file dirname [info script]] dsm_layers.tcl]

namespace eval dsm {
    variable cell
    variable epsilon 1e-6
}

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

proc dsm::const {name} {
    variable const
    if {![info exists const($name)]} {
        error "dsm: no layer constant '$name'"
    }
    return $const($name)
}

proc dsm::magic_type {layer} {
    variable magic_type
    if {![info exists magic_type($layer)]} {
        error "dsm: no layer constant for layer '$layer'"
    }
    return $magic_type($layer)
}

proc dsm::fmt {value} {
    return [format %.3f $value]
}

# Values are kept in um and must sit on the 5 nm manufacturing grid.
proc dsm::on_grid {value what} {
    variable epsilon
    set steps [expr {$value / [const grid]}]
    if {abs($steps - round($steps)) > $epsilon} {
        error "dsm: $what [fmt $value] um is off the [const grid] um grid"
    }
    return [expr {round($steps) / double(round(1.0 / [const grid]))}]
}

# -----------------------------------------------------------------------------
# Cell outline
# -----------------------------------------------------------------------------

proc dsm::cell_begin {name width} {
    variable cell
    variable epsilon
    set site [const site_width]
    if {![string is double -strict $width] || $width <= 0} {
        error "dsm: width '$width' of $name is not a length"
    }
    set sites [expr {$width / $site}]
    if {abs($sites - round($sites)) > $epsilon} {
        error "dsm: width [fmt $width] um of $name is not a whole number of\
               $site um sites"
    }
    set cell [dict create name $name width [expr {round($sites) * $site}] \
        sites [expr {round($sites)}] shapes {} labels {} hints {} ports {}]
    template
    return $name
}

proc dsm::width {} {
    variable cell
    return [dict get $cell width]
}

proc dsm::current {} {
    variable cell
    return $cell
}

# -----------------------------------------------------------------------------
# Shapes
# -----------------------------------------------------------------------------

proc dsm::add_shape {layer x0 y0 x1 y1} {
    variable cell
    magic_type $layer
    set box {}
    foreach value [list $x0 $y0 $x1 $y1] what {x0 y0 x1 y1} {
        lappend box [on_grid $value "$layer $what"]
    }
    lassign $box x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "dsm: empty $layer rectangle [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]"
    }
    dict lappend cell shapes [list $layer $x0 $y0 $x1 $y1]
    return [list $x0 $y0 $x1 $y1]
}

# Every shape but wells, implants and rails keeps half of its layer's spacing
# from all four edges, so that any two cells abut in any flip.
proc dsm::rect {layer x0 y0 x1 y1} {
    variable cell
    variable keep_out
    variable epsilon
    if {$layer eq "met1"} {
        error "dsm: met1 is kept for the rails; draw $layer wiring on li1"
    }
    if {$layer in {nwell}} {
        error "dsm: $layer is drawn by the template only"
    }
    if {![info exists keep_out($layer)]} {
        magic_type $layer
        error "dsm: no layer constant for the edge keep-out of '$layer'"
    }
    set gap $keep_out($layer)
    set width [dict get $cell width]
    set height [const row_height]
    if {min($x0, $x1) < $gap - $epsilon || max($x0, $x1) > $width - $gap + $epsilon ||
        min($y0, $y1) < $gap - $epsilon || max($y0, $y1) > $height - $gap + $epsilon} {
        error "dsm: $layer rectangle [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]\
               comes within $gap um of the edge of [dict get $cell name]"
    }
    return [add_shape $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

proc dsm::hint {layer x0 y0 x1 y1} {
    variable cell
    dict lappend cell hints [list $layer $x0 $y0 $x1 $y1]
}

# -----------------------------------------------------------------------------
# Template: rails, wells, implants and marker
# -----------------------------------------------------------------------------

proc dsm::template {} {
    variable cell
    set width  [dict get $cell width]
    set height [const row_height]
    set half   [expr {[const rail_width] / 2.0}]
    set well   [const nwell_y]

    # rails
    add_shape met1 0 -$half $width $half
    add_shape met1 0 [expr {$height - $half}] $width [expr {$height + $half}]

    # rail straps on li1
    set li_in [expr {[keep_out_of li1]}]
    add_shape li1 $li_in $li_in [expr {$width - $li_in}] 0.35
    add_shape li1 $li_in [expr {$height - 0.35}] [expr {$width - $li_in}] \
        [expr {$height - $li_in}]

    # rail contacts, one a site
    set mcon_in [keep_out_of mcon]
    set size [const mcon_size]
    for {set i 0} {$i < [dict get $cell sites]} {incr i} {
        set x [expr {[const track_x0] + $i * [const site_width] - $size / 2.0}]
        add_shape mcon $x $mcon_in [expr {$x + $size}] [expr {$mcon_in + $size}]
        add_shape mcon $x [expr {$height - $mcon_in - $size}] [expr {$x + $size}] \
            [expr {$height - $mcon_in}]
    }

    # wells
    add_shape nwell 0 $well $width $height
    add_shape pwell 0 0 $width $well

    # implants, threshold and marker from edge to edge
    set over [const implant_over]
    hint NSDM    0 -$over $width $well
    hint LVTN    0 0      $width $well
    hint PSDM    0 $well  $width [expr {$height + $over}]
    hint STDCELL 0 0      $width $height

    # supply labels
    label VGND met1  0 -$half $width $half inout ground
    label VPWR met1  0 [expr {$height - $half}] $width [expr {$height + $half}] inout power
    # Magic sets a port's class on the label under the box, so the well
    # labels are small and stand clear of every pin.
    label VNB  pwell 0 1.0 0.05 1.05 inout ground
    label VPB  nwell 0 4.0 0.05 4.05 inout power
}

proc dsm::keep_out_of {layer} {
    variable keep_out
    if {![info exists keep_out($layer)]} {
        error "dsm: no layer constant for the edge keep-out of '$layer'"
    }
    return $keep_out($layer)
}

# Implants of a tap cell turn over near the rails: the caller replaces the
# template's hints in that band. The band stops short of the rail edges, so that
# every cell keeps nsdm along VGND and psdm along VPWR and rows meet without
# implant corners.
proc dsm::implant_band {layer y0 y1} {
    variable cell
    set width [dict get $cell width]
    set kept {}
    foreach hint [dict get $cell hints] {
        lassign $hint name hx0 hy0 hx1 hy1
        if {$name in {NSDM PSDM} && $hy0 < $y1 && $hy1 > $y0} {
            if {$hy0 < $y0} { lappend kept [list $name $hx0 $hy0 $hx1 $y0] }
            if {$hy1 > $y1} { lappend kept [list $name $hx0 $y1 $hx1 $hy1] }
        } else {
            lappend kept $hint
        }
    }
    lappend kept [list $layer 0 $y0 $width $y1]
    dict set cell hints $kept
}

# -----------------------------------------------------------------------------
# Labels and pins
# -----------------------------------------------------------------------------

proc dsm::label {name layer x0 y0 x1 y1 direction use} {
    variable cell
    dict lappend cell labels [list $name $layer $x0 $y0 $x1 $y1 $direction $use]
    if {$name ni [dict get $cell ports]} {
        dict lappend cell ports $name
    }
}

# A pin is an li1 rectangle that covers the mcon square of at least one track
# crossing, on tracks j = 2 to 13.
proc dsm::pin {name direction x0 y0 x1 y1} {
    variable cell
    variable epsilon
    set half [const pin_half]
    set found {}
    for {set i 0} {$i < [dict get $cell sites]} {incr i} {
        set x [expr {[const track_x0] + $i * [const track_pitch_x]}]
        for {set j [const pin_track_first]} {$j <= [const pin_track_last]} {incr j} {
            set y [expr {[const track_y0] + $j * [const track_pitch_y]}]
            if {$x - $half >= $x0 - $epsilon && $x + $half <= $x1 + $epsilon &&
                $y - $half >= $y0 - $epsilon && $y + $half <= $y1 + $epsilon} {
                lappend found [list $i $j]
            }
        }
    }
    if {[llength $found] == 0} {
        error "dsm: pin $name of [dict get $cell name] at [fmt $x0] [fmt $y0]\
               [fmt $x1] [fmt $y1] covers no track crossing"
    }
    rect li1 $x0 $y0 $x1 $y1
    label $name li1 $x0 $y0 $x1 $y1 $direction signal
    return $found
}

proc dsm::track_x {i} {
    return [expr {[const track_x0] + $i * [const track_pitch_x]}]
}

proc dsm::track_y {j} {
    return [expr {[const track_y0] + $j * [const track_pitch_y]}]
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# Contact squares fill a column from the bottom at a 0.34 um pitch, so a
# column is drawn exactly as long as the squares that fit between ylo and yhi,
# centred between them.
proc dsm::column {kind x0 ylo yhi} {
    set size  [const licon_size]
    set pitch [expr {$size + [const licon_space]}]
    set count [expr {int(floor(($yhi - $ylo - $size) / $pitch + 1e-6)) + 1}]
    if {$count < 1} {
        error "dsm: no room for a $kind contact between [fmt $ylo] and [fmt $yhi]"
    }
    set length [expr {$count * $pitch - [const licon_space]}]
    set y0 [expr {[const grid] * round(($ylo + $yhi - $length) / 2.0 / [const grid])}]
    return [rect $kind $x0 $y0 [expr {$x0 + $size}] [expr {$y0 + $length}]]
}

# A row of fingers on one diffusion. Each term is g for a gate, or c, or a list
# {c ylo yhi} that bounds that contact column, and the row starts with a contact.
proc dsm::mos {kind x0 y0 width terms} {
    set least [const least_width]
    if {$width < $least - 1e-6} {
        error "dsm: $kind width [fmt $width] um is narrower than $least um"
    }
    switch -- $kind {
        nfet { set diff ndiff; set contact ndiffc }
        pfet { set diff pdiff; set contact pdiffc }
        default { error "dsm: unknown device kind '$kind'" }
    }
    set size   [const licon_size]
    set length [const gate_length]
    set enc    [const licon_diff_enc]
    set enc_y  [const licon_diff_enc_2]
    set space  [const licon_gate_space]
    set endcap [const poly_endcap]
    set y1 [expr {$y0 + $width}]

    # horizontal plan
    set x $x0
    set plan {}
    set previous ""
    foreach term $terms {
        set type [lindex $term 0]
        switch -- $type {
            c {
                set x [expr {$x + ($previous eq "" ? $enc : $space)}]
                lappend plan [list c $x [expr {$x + $size}] $term]
                set x [expr {$x + $size}]
            }
            g {
                if {$previous eq ""} {
                    error "dsm: a $kind row starts with a contact"
                }
                set x [expr {$x + ($previous eq "c" ? $space : 0.0)}]
                lappend plan [list g $x [expr {$x + $length}] $term]
                set x [expr {$x + $length}]
            }
            default { error "dsm: unknown term '$term' in a $kind row" }
        }
        set previous $type
    }
    set x1 [expr {$x + ($previous eq "c" ? $enc : [const diff_past_gate])}]

    # diffusion, gates and contacts
    set box [rect $diff $x0 $y0 $x1 $y1]
    set result [dict create diff $box gates {} contacts {}]
    foreach step $plan {
        lassign $step type gx0 gx1 term
        if {$type eq "g"} {
            rect poly $gx0 [expr {$y0 - $endcap}] $gx1 [expr {$y1 + $endcap}]
            set gate [rect $kind $gx0 $y0 $gx1 $y1]
            dict lappend result gates [list [lindex $gate 0] [lindex $gate 2]]
        } else {
            set ylo [expr {$y0 + $enc_y}]
            set yhi [expr {$y1 - $enc_y}]
            if {[llength $term] == 3} {
                set ylo [expr {max($ylo, [lindex $term 1])}]
                set yhi [expr {min($yhi, [lindex $term 2])}]
            }
            dict lappend result contacts [column $contact $gx0 $ylo $yhi]
        }
    }
    return $result
}

# A poly contact with its poly and li1 covers, the covers in the vertical
# direction.
proc dsm::poly_contact {x0 y0} {
    set size [const licon_size]
    set enc  [const licon_poly_enc]
    set enc2 [const licon_poly_enc_2]
    set li2  [const li_licon_enc_2]
    set x1 [expr {$x0 + $size}]
    set y1 [expr {$y0 + $size}]
    rect poly [expr {$x0 - $enc}] [expr {$y0 - $enc2}] [expr {$x1 + $enc}] [expr {$y1 + $enc2}]
    rect li1 $x0 [expr {$y0 - $li2}] $x1 [expr {$y1 + $li2}]
    return [rect polyc $x0 $y0 $x1 $y1]
}

# A tap diffusion with one contact column, tied on li1 to its rail strap.
proc dsm::tap {kind x0 y0 x1 y1} {
    switch -- $kind {
        ptap { set contact ptapc }
        ntap { set contact ntapc }
        default { error "dsm: unknown tap kind '$kind'" }
    }
    if {($x1 - $x0) * ($y1 - $y0) < [const tap_least_area] - 1e-9} {
        error "dsm: $kind area is under [const tap_least_area] um2"
    }
    rect $kind $x0 $y0 $x1 $y1
    set enc [const licon_tap_enc_2]
    set size [const licon_size]
    set cx [expr {($x0 + $x1 - $size) / 2.0}]
    return [column $contact $cx [expr {$y0 + $enc}] [expr {$y1 - $enc}]]
}

# -----------------------------------------------------------------------------
# Magic output
# -----------------------------------------------------------------------------

proc dsm::um {value} {
    return "[format %.3f $value]um"
}

proc dsm::internal {value} {
    return [expr {round($value / [const grid])}]
}

proc dsm::set_box {x0 y0 x1 y1} {
    magic::box values [um $x0] [um $y0] [um $x1] [um $y1]
}

# Paint order matters: diffusion before poly, and the device types over the
# gates after poly, so that each gate becomes the lvt nfet or the pfet that
# the generator named and not Magic's default nfet.
proc dsm::emit_magic {} {
    variable cell
    set order {nwell pwell ndiff pdiff ptap ntap poly nfet pfet
               ndiffc pdiffc ptapc ntapc polyc li1 mcon met1}
    set name [dict get $cell name]
    # A stale NAME.mag in the run folder would be read back by load.
    if {[file exists $name.mag]} {
        error "dsm: $name.mag already stands in [pwd]"
    }
    magic::drc off
    magic::load $name -silent
    magic::snap internal
    foreach layer $order {
        foreach shape [dict get $cell shapes] {
            lassign $shape kind x0 y0 x1 y1
            if {$kind ne $layer} { continue }
            set_box $x0 $y0 $x1 $y1
            magic::paint [magic_type $kind]
        }
    }

    # labels and ports, signals first as in the schematics
    set index 0
    set signals [lsearch -all -inline -not -regexp [dict get $cell ports] {^(VPWR|VGND|VPB|VNB)$}]
    foreach port [concat $signals {VPWR VGND VPB VNB}] {
        incr index
        foreach item [dict get $cell labels] {
            lassign $item text layer x0 y0 x1 y1 direction use
            if {$text ne $port} { continue }
            set_box $x0 $y0 $x1 $y1
            magic::label $text FreeSans 0.1um 0 0 0 c [magic_type $layer]
            magic::port make $index
            magic::port class $direction
            magic::port use $use
        }
    }

    # hints and properties
    set width  [dict get $cell width]
    set height [const row_height]
    set merged [dict create]
    foreach hint [dict get $cell hints] {
        lassign $hint layer x0 y0 x1 y1
        dict lappend merged $layer [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    }
    dict for {layer values} $merged {
        magic::property MASKHINTS_$layer $values
    }
    magic::property FIXED_BBOX "0 0 [internal $width] [internal $height]"
    magic::property LEFclass CORE
    magic::property LEFsite dsm_site
    magic::property LEFsymmetry "X Y"
    set_box 0 0 $width $height
}

proc dsm::save_layout {folder} {
    variable cell
    set name [dict get $cell name]
    file mkdir [file join $folder mag]
    magic::save [file join $folder mag $name]
    write_hints [file join $folder mag $name.mag]
}

# GDS and LEF are written from the saved .mag in a second Magic run, so that
# the views cannot differ from the layout file.
proc dsm::write_views {name folder} {
    foreach sub {gds lef} {
        file mkdir [file join $folder $sub]
    }
    magic::drc off
    magic::load [file join $folder mag $name]
    magic::gds write [file join $folder gds $name.gds]
    magic::lef write [file join $folder lef $name.lef]
}

# Magic 8.3.629 saves mask hints set by the property command with no values,
# and the GDS of dsm_tap_1 written in its drawing session lost two of its three
# nsdm hints. The saved file therefore gets the values in its own units, and
# the views are written from that file.
proc dsm::write_hints {path} {
    variable cell
    set channel [open $path]
    set text [read $channel]
    close $channel
    set unit 0.01
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)$} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set merged [dict create]
    foreach hint [dict get $cell hints] {
        lassign $hint layer x0 y0 x1 y1
        foreach value [list $x0 $y0 $x1 $y1] {
            dict lappend merged $layer [expr {round($value / $unit)}]
        }
    }
    dict for {layer values} $merged {
        set count [regsub -line "^string MASKHINTS_$layer\\s*\$" $text \
            "string MASKHINTS_$layer [join $values]" text]
        if {$count != 1} {
            error "dsm: $path holds no empty MASKHINTS_$layer line to fill"
        }
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
