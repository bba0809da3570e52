# =============================================================================
# model.tcl  Reference model of the Booth selection
# =============================================================================

namespace eval booth {
    variable groups 4
    variable width  9

    # Rows of the architecture, section 9.1: MR[i+1] MR[i] MR[i-1] to A B C
    variable rows {
        000 {0 0 0}
        001 {0 1 0}
        010 {0 1 0}
        011 {0 0 1}
        100 {1 0 1}
        101 {1 1 0}
        110 {1 1 0}
        111 {1 0 0}
    }
}

# -----------------------------------------------------------------------------
# Numbers
# -----------------------------------------------------------------------------

# An 8-bit operand as a signed value, from any integer whose low byte it is
proc booth::signed8 {value} {
    set value [expr {$value & 0xff}]
    return [expr {$value >= 128 ? $value - 256 : $value}]
}

proc booth::bit {value index} {
    if {$index < 0} { return 0 }
    return [expr {($value >> $index) & 1}]
}

# -----------------------------------------------------------------------------
# Encoder and selection
# -----------------------------------------------------------------------------

# A, B and C of one group, i = 0, 2, 4 or 6, with MR[-1] = 0
proc booth::encode {mr i} {
    variable rows
    set key [bit $mr [expr {$i + 1}]][bit $mr $i][bit $mr [expr {$i - 1}]]
    return [dict get $rows $key]
}

# Signed digit of A, B and C: B selects MD, C selects 2MD, A negates
proc booth::digit {a b c} {
    set magnitude [expr {$b + 2 * $c}]
    return [expr {$a ? -$magnitude : $magnitude}]
}

# The partial product of one group as a 9-bit word. It is the selected
# multiple of MD, inverted bit by bit when A is set; A itself, added at the
# least significant bit, completes the two's complement.
proc booth::partial {md a b c} {
    variable width
    set mask     [expr {(1 << $width) - 1}]
    set multiple [expr {(($b ? 1 : 0) + ($c ? 2 : 0)) * [signed8 $md]}]
    set word     [expr {$multiple & $mask}]
    return [expr {$a ? $word ^ $mask : $word}]
}

# Every group of one operand pair: a list of {A B C partial} by group
proc booth::select {mr md} {
    variable groups
    set result {}
    for {set group 0} {$group < $groups} {incr group} {
        lassign [encode $mr [expr {2 * $group}]] a b c
        lappend result [list $a $b $c [partial $md $a $b $c]]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Product
# -----------------------------------------------------------------------------

# A 9-bit partial product, sign-extended, plus its sign bit
proc booth::term {partial a} {
    variable width
    set value [expr {$partial & ((1 << $width) - 1)}]
    if {$value >> ($width - 1)} {
        set value [expr {$value - (1 << $width)}]
    }
    return [expr {$value + $a}]
}

# The product from the partial products and sign bits, each group weighted
# by 4 to the power of its index
proc booth::product {partials signs} {
    if {[llength $partials] != [llength $signs]} {
        error "booth: [llength $partials] partial products for [llength $signs] sign bits"
    }
    set sum 0
    set group 0
    foreach partial $partials a $signs {
        set sum [expr {$sum + [term $partial $a] * (1 << (2 * $group))}]
        incr group
    }
    return $sum
}
