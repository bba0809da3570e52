# =============================================================================
# model.tcl  Reference model of the Booth multiplier
# =============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] booth model.tcl]

namespace eval mult {
    variable width 16
}

# -----------------------------------------------------------------------------
# Product
# -----------------------------------------------------------------------------

# MR x MD of two 8-bit operands, signed
proc mult::product {mr md} {
    return [expr {[booth::signed8 $mr] * [booth::signed8 $md]}]
}

# The product as the 16 bits of P
proc mult::word {mr md} {
    variable width
    return [expr {[product $mr $md] & ((1 << $width) - 1)}]
}

# -----------------------------------------------------------------------------
# Columns of the tree
# -----------------------------------------------------------------------------

# The constant of the Booth sign extension. Complementing the top bit of a
# partial product adds 2^(2g+8) to it, so the constant takes the sum of those
# weights away again, modulo 2^16.
proc mult::constant {} {
    variable width
    set sum 0
    for {set group 0} {$group < $booth::groups} {incr group} {
        incr sum [expr {1 << (2 * $group + $booth::width - 1)}]
    }
    return [expr {-$sum & ((1 << $width) - 1)}]
}

# Terms of each column, least significant first, as the tree takes them: the
# bits of the partial products by group (PPg[k], with !PPg[8] for the top),
# then the sign bit A[g] at column 2g, then a one of the constant. Each term
# is {name value}; with no operands, the values are left empty.
proc mult::columns {{mr ""} {md ""}} {
    variable width
    set known  [expr {$mr ne ""}]
    set groups [expr {$known ? [booth::select $mr $md] : {}}]
    set top    [expr {$booth::width - 1}]
    set columns [lrepeat $width {}]
    for {set group 0} {$group < $booth::groups} {incr group} {
        set partial ""
        set sign    ""
        if {$known} {
            lassign [lindex $groups $group] sign - - partial
        }
        for {set k 0} {$k <= $top} {incr k} {
            set column [expr {2 * $group + $k}]
            if {$column >= $width} { continue }
            set value [expr {$known ? [booth::bit $partial $k] : ""}]
            set name  "PP$group\[$k\]"
            if {$k == $top} {
                set name  "!$name"
                set value [expr {$known ? 1 - $value : ""}]
            }
            lset columns $column [concat [lindex $columns $column] [list [list $name $value]]]
        }
        set column [expr {2 * $group}]
        lset columns $column [concat [lindex $columns $column] [list [list "A\[$group\]" $sign]]]
    }
    set constant [constant]
    for {set column 0} {$column < $width} {incr column} {
        if {($constant >> $column) & 1} {
            lset columns $column [concat [lindex $columns $column] [list [list 1 1]]]
        }
    }
    return $columns
}

# The sum of every term by its column weight, modulo 2^16
proc mult::column_sum {columns} {
    variable width
    set sum 0
    set column 0
    foreach terms $columns {
        foreach term $terms {
            incr sum [expr {[lindex $term 1] << $column}]
        }
        incr column
    }
    return [expr {$sum & ((1 << $width) - 1)}]
}
