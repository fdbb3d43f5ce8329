set out $env(LAYOUT_OUT)
file mkdir $out
cd $out
drc off
snap internal

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Lower vias with their landing pads, from metal n to metal n+1
proc via {level x y} {
    set lower [lindex {m1 m2 m3 m4} [expr {$level - 1}]]
    set upper [lindex {m2 m3 m4 m5} [expr {$level - 1}]]
    square $lower $x $y 0.25
    square $upper $x $y 0.25
    square v$level $x $y 0.15
}

# FEEDBACK ARRAY
# The column pitch leaves room for a grounded TopMetal1 line and TopMetal2 strip wherever a bit
# column meets another column, so the summing-node plates and straps see only ground or their own
# net. Between rows every column carries one net, so no shield is drawn there.
set pitch_x 9.0
set pitch_y 8.7
set columns 29
set rows 5

proc cx {c} {global pitch_x; expr {$c * $pitch_x}}
proc cy {j} {global pitch_y; expr {$j * $pitch_y}}

# One unit: top plate on TopMetal1 with a TopVia2 up to its strap, bottom plate on Metal5. With tab
# set, a narrow tab below carries a Via4 onto the column's Metal4 line (Via4 must keep 0.81 um from
# the MIM).
proc unit {c j {tab 1} {strap 1}} {
    set x [cx $c]
    set y [cy $j]
    square m5 $x $y 2.65
    square mimcap $x $y 2.05
    square mimcc $x $y 1.85
    square m6 $x $y 1.85
    if {$strap} {square v6 $x $y 0.95}
    if {$tab} {
        rect m5 [expr {$x - 0.5}] [expr {$y - 3.45}] [expr {$x + 0.5}] $y
        square m4 $x [expr {$y - 3.2}] 0.25
        square v4 $x [expr {$y - 3.2}] 0.2
    }
}

# A dummy has both plates on vss: the top plate joins the ground lines beside its column, and the
# bottom plate reaches up to it through a TopVia1 (1.17 um clear of the MIM contact).
proc dummy {c j} {
    set x [cx $c]
    set y [cy $j]
    unit $c $j 0 0
    rect m6 [expr {$x - 4.5}] [expr {$y - 1.85}] [expr {$x + 4.5}] [expr {$y + 1.85}]
    rect m5 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$y + 4.66}]
    rect m6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$y + 4.98}]
    square v5 $x [expr {$y + 4.35}] 0.31
}

# Bottom plates of neighbouring units joined on Metal5 across the gap between their columns
proc bar {c1 c2 j} {
    set y [cy $j]
    rect m5 [expr {min([cx $c1], [cx $c2])}] [expr {$y - 0.5}] [expr {max([cx $c1], [cx $c2])}] [expr {$y + 0.5}]
}

# Stack from a TopMetal2 strap down to a Metal3 bus
proc bus_stack {x y} {
    square m6 $x $y 1.25
    square v6 $x $y 0.95
    square m5 $x $y 0.6
    square v5 $x $y 0.31
    via 4 $x $y
    via 3 $x $y
}

# A cell starts empty, and a rerun never reads an old one
proc new_cell {name} {
    file delete -force $name.mag $name.gds
    load $name
    box values 0 0 0 0
}

proc write_cell {name} {
    save $name
    gds write $name.gds
}

proc fbarray {} {
    global columns rows
    new_cell fbarray

    # COLUMN PATTERNS
    # Rows top to bottom. i is C_in (sum over in), f a fixed C_f unit (sum over out), a digit a unit
    # of that bit (its switch node over out), d a dummy. Bit columns come in mirror pairs with
    # patterns symmetric about the middle row, so every group has its centroid on the centre cell.
    # The pairs nest with bit 3 outermost, which lets each switch riser reach its own bus clear of
    # the narrower ones.
    set bit_columns {1 33333 27 33333 3 d333d 25 d333d 6 22d22 22 22d22 9 1ddd1 19 1ddd1 12 dd0dd 16 dd0dd}
    # Fixed units sit in the middle row next to a bit column, whose output plate they join on Metal5.
    # The two input units below each join the plates of the sum column on their other side, so no
    # input line runs under an output plate.
    set fixed_units {4 3 24 25 11 12 17 16 13 12 15 16}
    set last [expr {$columns - 1}]
    set centre [expr {$last / 2}]
    set sum_columns {}
    for {set c 0} {$c < $columns} {incr c} {
        if {[dict exists $bit_columns $c]} {
            set pattern($c) [dict get $bit_columns $c]
        } elseif {[dict exists $fixed_units $c]} {
            set pattern($c) iifii
            lappend sum_columns $c
        } else {
            set pattern($c) iiiii
            lappend sum_columns $c
        }
    }

    # UNITS
    # Sum columns take their input units up a Metal4 line under the column to the in bus above the
    # array, and bit columns their output units down to the out bus below it.
    set y_in [expr {[cy $rows] + 3.0}]
    set y_out -13.3
    for {set c 0} {$c < $columns} {incr c} {
        set x [cx $c]
        if {[dict exists $fixed_units $c]} {
            set bit_side [dict get $fixed_units $c]
            set sum_side [expr {2 * $c - $bit_side}]
            unit $c 0 0
            unit $c 1 0
            unit $c 2 0
            unit $c 3
            unit $c 4
            bar $c $bit_side 2
            bar $c $sum_side 0
            bar $c $sum_side 1
            rect m4 [expr {$x - 0.25}] [expr {[cy 3] - 3.45}] [expr {$x + 0.25}] [expr {$y_in + 0.3}]
        } elseif {[lsearch $sum_columns $c] >= 0} {
            for {set j 0} {$j < $rows} {incr j} {unit $c $j}
            set bottom [expr {$c == $centre ? -1 : 0}]
            rect m4 [expr {$x - 0.25}] [expr {[cy $bottom] - 3.45}] [expr {$x + 0.25}] [expr {$y_in + 0.3}]
        } else {
            set top -1
            for {set j 0} {$j < $rows} {incr j} {
                if {[string index $pattern($c) [expr {$rows - 1 - $j}]] eq "d"} {
                    dummy $c $j
                } else {
                    unit $c $j
                    set top $j
                }
            }
            rect m4 [expr {$x - 0.25}] [expr {$y_out - 0.3}] [expr {$x + 0.25}] [expr {[cy $top] - 2.95}]
        }
    }
    set x_in [expr {[cx $columns] + 5.0}]
    pin in m4 [expr {[cx 0] - 0.25}] [expr {$y_in - 0.3}] $x_in [expr {$y_in + 0.3}]
    pin out m4 [expr {[cx 1] - 0.25}] [expr {$y_out - 0.3}] $x_in [expr {$y_out + 0.3}]

    # DUMMY RING
    set x_left [expr {[cx -1] - 2.65}]
    set x_right [expr {[cx $columns] + 2.65}]
    for {set c -1} {$c <= $columns} {incr c} {
        if {$c == $centre} continue
        unit $c -1 0 0
        unit $c $rows 0 0
    }
    for {set j 0} {$j < $rows} {incr j} {
        unit -1 $j 0 0
        unit $columns $j 0 0
    }
    foreach j [list -1 $rows] {
        rect m5 $x_left [expr {[cy $j] - 3.45}] $x_right [expr {[cy $j] + 3.45}]
        rect m6 [expr {[cx -1] - 4.5}] [expr {[cy $j] - 1.85}] [expr {[cx $columns] + 4.5}] [expr {[cy $j] + 1.85}]
    }
    # The last two input units take the ring places above and below the centre column, the only
    # pair of free places symmetric about the centre cell that no bit strap crosses
    foreach j [list -1 $rows] {
        set x [cx $centre]
        box values [format %.3fum [expr {$x - 4.2}]] [format %.3fum [expr {[cy $j] - 3.45}]] \
            [format %.3fum [expr {$x + 4.2}]] [format %.3fum [expr {[cy $j] + 3.45}]]
        erase m5
        erase m6
        unit $centre $j

        # The ring bands were the only tie between the two halves of the ground, so a Metal3
        # bridge passes under the unit
        rect m3 [expr {$x - 5.8}] [expr {[cy $j] - 0.25}] [expr {$x + 5.8}] [expr {[cy $j] + 0.25}]
        foreach xb [list [expr {$x - 5.5}] [expr {$x + 5.5}]] {
            via 3 $xb [cy $j]
            square v4 $xb [cy $j] 0.2
        }
    }
    foreach c [list -1 $columns] {
        rect m5 [expr {[cx $c] - 2.65}] [expr {[cy -1] - 3.45}] [expr {[cx $c] + 2.65}] [expr {[cy $rows] + 3.45}]
        rect m6 [expr {[cx $c] - 4.5}] [cy -1] [expr {[cx $c] + 4.5}] [cy $rows]
    }

    # GROUND LINES
    # Beside every bit column: TopMetal1, tied down to the Metal5 ring through TopVia1 and up to a
    # TopMetal2 strip on the same track, and Metal4 between the in and out lines. A sum column
    # facing another sum column is left bare, which keeps the summing node's capacitance down.
    set shield_gaps {}
    for {set c -1} {$c < $columns} {incr c} {
        if {[dict exists $bit_columns $c] || [dict exists $bit_columns [expr {$c + 1}]]} {
            lappend shield_gaps $c
        }
    }
    foreach c $shield_gaps {
        set x [expr {[cx $c] + 4.5}]
        rect m6 [expr {$x - 0.95}] [expr {[cy -1] - 1.85}] [expr {$x + 0.95}] [expr {[cy $rows] + 1.85}]
        rect m4 [expr {$x - 0.25}] [expr {[cy -1] - 0.25}] [expr {$x + 0.25}] [expr {[cy $rows] + 0.25}]
        rect m5 [expr {$x - 0.5}] [cy -1] [expr {$x + 0.5}] [cy $rows]
        foreach j [list -1 $rows] {
            square v4 $x [cy $j] 0.2
            square v5 $x [cy $j] 0.31
            square v6 $x [cy $j] 0.95
        }
    }
    foreach {c bit_side} $fixed_units {
        set x [expr {([cx $c] + [cx $bit_side]) / 2.0}]
        box values [format %.3fum [expr {$x - 0.5}]] [format %.3fum [expr {[cy 2] - 1.1}]] \
            [format %.3fum [expr {$x + 0.5}]] [format %.3fum [expr {[cy 2] + 1.1}]]
        erase m5
        bar $c $bit_side 2
    }

    # BIT BUSES
    # Bit straps leave downwards onto Metal3 buses, with grounded Metal3 lines between the buses.
    set bus_y {3 -17.0 2 -21.0 1 -25.0 0 -29.0}
    set shield_ys {-15.0 -19.0 -23.0 -27.0 -31.0}
    set x_ground -10.0
    foreach y $shield_ys {
        rect m3 [expr {$x_ground - 0.3}] [expr {$y - 0.3}] [cx $columns] [expr {$y + 0.3}]
        via 2 $x_ground $y
    }

    # SWITCHES
    # Each slice sits outside the spans of the buses below its own, so that its riser crosses none
    set slice_x {0 120.0 1 150.0 2 186.0 3 205.0}
    set widths {0 0.3 1 0.3 2 0.3 3 0.6}
    foreach bit {0 1 2 3} {
        set xs_of($bit) [list [expr {[dict get $slice_x $bit] + 2.15}]]
    }

    # STRAPS
    set strap_top [expr {[cy $rows] + 7.5}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [cx $c]
        if {[lsearch $sum_columns $c] >= 0} {
            set bottom [expr {$c == $centre ? -1 : 0}]
            rect m7 [expr {$x - 1.2}] [expr {[cy $bottom] - 1.2}] [expr {$x + 1.2}] $strap_top
            continue
        }
        set bit [string trim $pattern($c) d]
        set bit [string index $bit 0]
        set first [string first $bit $pattern($c)]
        set y_start [expr {[cy [expr {$rows - 1 - $first}]] + 1.2}]
        set y_bus [dict get $bus_y $bit]
        rect m7 [expr {$x - 1.2}] [expr {$y_bus - 1.2}] [expr {$x + 1.2}] $y_start
        bus_stack $x $y_bus
        lappend xs_of($bit) $x
    }
    foreach bit {3 2 1 0} {
        set y [dict get $bus_y $bit]
        set xs [lsort -real $xs_of($bit)]
        rect m3 [expr {[lindex $xs 0] - 1.0}] [expr {$y - 0.5}] [expr {[lindex $xs end] + 1.0}] [expr {$y + 0.5}]
    }

    # Grounded Metal4 over the bus area keeps the straps off the buses they pass
    rect m4 [expr {$x_ground + 1.0}] -32.0 [cx $columns] -14.5
    for {set c 0} {$c < $columns} {incr c} {
        if {[lsearch $sum_columns $c] < 0} {
            set y [dict get $bus_y [string index [string trim $pattern($c) d] 0]]
            box values [format %.3fum [expr {[cx $c] - 1.0}]] [format %.3fum [expr {$y - 1.0}]] \
                [format %.3fum [expr {[cx $c] + 1.0}]] [format %.3fum [expr {$y + 1.0}]]
            erase m4
            bus_stack [cx $c] $y
        }
    }
    foreach y $shield_ys {
        if {$y > -32.0 && $y < -14.5} {square v3 [expr {$x_ground + 1.5}] $y 0.15}
    }

    # TopMetal2 ground strips beside the bit columns, from the bus area up to the top ring row
    foreach c $shield_gaps {
        set x [expr {[cx $c] + 4.5}]
        rect m7 [expr {$x - 1.0}] -31.0 [expr {$x + 1.0}] [expr {[cy $rows] + 1.0}]
    }

    # SUMMING NODE
    # The sum straps meet in a TopMetal2 bar above the array, which runs down the left side, clear of
    # every other net, to the sum line of the switches.
    set x_sum -20.0
    set y_sum -48.5
    rect m7 [expr {$x_sum - 1.2}] [expr {$strap_top - 3.0}] [expr {[cx $last] + 1.2}] $strap_top
    rect m7 [expr {$x_sum - 1.2}] [expr {$y_sum - 1.2}] [expr {$x_sum + 1.2}] $strap_top
    bus_stack $x_sum $y_sum
    set x_end [expr {[dict get $slice_x 3] + 1.0}]
    rect m3 [expr {$x_ground - 0.3}] -50.3 [expr {[dict get $slice_x 3] + 5.5}] -49.7
    via 2 $x_ground -50.0
    pin sum m3 [expr {$x_sum - 0.5}] [expr {$y_sum - 0.3}] $x_end [expr {$y_sum + 0.3}]

    # SWITCH SLICES
    set y_top -40.0
    set y_park -51.5
    set y_inverter -58.0
    foreach bit {0 1 2 3} {
        switch_slice $bit [dict get $slice_x $bit] [dict get $widths $bit] $y_top \
            [dict get $bus_y $bit] $y_sum $y_park $y_inverter
    }
    set x_first [expr {[dict get $slice_x 0] - 2.0}]
    set x_last [expr {[dict get $slice_x 3] + 5.5}]
    pin park m3 $x_first [expr {$y_park - 0.3}] $x_last [expr {$y_park + 0.3}]

    # RAILS
    set y0 $y_inverter
    rect nwell $x_first [expr {$y0 + 0.9}] $x_last [expr {$y0 + 3.4}]
    pin vdd m2 $x_first [expr {$y0 + 2.7}] $x_last [expr {$y0 + 3.3}]
    pin vss m1 [expr {$x_ground - 0.5}] [expr {$y0 - 1.0}] $x_last [expr {$y0 - 0.4}]

    # Ground spine from the ring corner down past the shields to the vss rail
    set y_corner [expr {[cy -1] - 3.0}]
    set x_corner [cx -1]
    square v4 $x_corner $y_corner 0.2
    rect m4 [expr {$x_ground - 0.25}] [expr {$y_corner - 0.25}] [expr {$x_corner + 0.25}] [expr {$y_corner + 0.25}]
    via 3 $x_ground $y_corner
    via 2 $x_ground $y_corner
    rect m2 [expr {$x_ground - 0.25}] [expr {$y0 - 0.9}] [expr {$x_ground + 0.25}] $y_corner
    via 1 $x_ground [expr {$y0 - 0.7}]

    write_cell fbarray
}

# TWO-ROW BLOCKS
# lna_cmfb is one block and lna_ota two stacked blocks, each drawn on one plan: NMOS along the
# bottom with their gate contacts above, PMOS in one well above with their gate contacts below, and
# every net of the two rows on its own Metal2 track in the channel between them. Multiplied devices
# are split into fingers, which LVS merges again. Resistors are the kit's PCells, placed read-only.

# One MOS finger: source contact on the left, drain on the right, gate contact facing the channel
# (or the far side with far set)
proc mos {type x y w l {far 0}} {
    set length [expr {$l + 0.68}]
    set xg [expr {$x + 0.34 + $l / 2.0}]
    rect [expr {$type eq "n" ? "ndiff" : "pdiff"}] $x $y [expr {$x + $length}] [expr {$y + $w}]
    if {($type eq "n") != $far} {
        rect poly [expr {$x + 0.34}] [expr {$y - 0.18}] [expr {$x + 0.34 + $l}] [expr {$y + $w + 0.6}]
        set yc [expr {$y + $w + 0.45}]
    } else {
        rect poly [expr {$x + 0.34}] [expr {$y - 0.6}] [expr {$x + 0.34 + $l}] [expr {$y + $w + 0.18}]
        set yc [expr {$y - 0.45}]
    }
    square pc $xg $yc 0.08
    rect m1 [expr {$xg - 0.2}] [expr {$yc - 0.15}] [expr {$xg + 0.2}] [expr {$yc + 0.25}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    foreach xc [list [expr {$x + 0.15}] [expr {$x + $length - 0.15}]] {
        rect $contact [expr {$xc - 0.08}] [expr {$y + 0.07}] [expr {$xc + 0.08}] [expr {$y + $w - 0.07}]
        rect m1 [expr {$xc - 0.13}] [expr {$y + 0.02}] [expr {$xc + 0.13}] [expr {$y + $w - 0.02}]
    }
}

proc wire {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# Terminal on its track: a Metal1 stub from the device to the track and a Via1 onto it
proc tap {x y_from y_track} {
    wire $x $y_from [expr {$y_track + ($y_track > $y_from ? 0.15 : -0.15)}]
    square m1 $x $y_track 0.15
    square v1 $x $y_track 0.1
}

# Metal3 riser from a point on Metal1 up to a Metal2 track
proc riser {x y y_track} {
    square m2 $x $y 0.2
    square v1 $x $y 0.1
    square v2 $x $y 0.1
    square v2 $x $y_track 0.1
    rect m3 [expr {$x - 0.15}] [expr {min($y, $y_track) - 0.2}] [expr {$x + 0.15}] [expr {max($y, $y_track) + 0.2}]
}

# Dummy with all terminals on the rail: gate contact tied to the drain, both contacts to the rail
proc mos_dummy {type x y w l y_rail} {
    mos $type $x $y $w $l
    set length [expr {$l + 0.68}]
    set xg [expr {$x + 0.34 + $l / 2.0}]
    set xd [expr {$x + $length - 0.15}]
    set yc [expr {$type eq "n" ? $y + $w + 0.45 : $y - 0.45}]
    wire $xd $yc $y_rail
    wire [expr {$x + 0.15}] [expr {$y + $w / 2.0}] $y_rail
    rect m1 $xg [expr {$yc - 0.15}] $xd [expr {$yc + 0.25}]
}

# Fingers with their source on a rail sit closer, because the rail contact leaves room for the
# guard ring contacts beside it
proc gap {source} {
    expr {$source in {vss vdd} ? 0.6 : 1.0}
}

# Fingers of one row from x0, each as x w l left right gate joined, and the end of the row. A
# finger whose drain is listed in chain shares a contact with an equal finger of a listed drain
# beside it, turned if need be, and joined marks the second. Dummies join either. The first finger
# of a chain is turned so that the next can join. Only gates of 2 um or longer are chained,
# because a ring contact must fit between each gate stub and contact stub.
proc fingers {x0 devices chain} {
    set entries {}
    foreach {w l drain gate source} $devices {
        set can [expr {$l >= 2 && ($gate eq "-" || $drain in $chain)}]
        lappend entries [list $w $l $drain $gate $source $can]
    }
    set placed {}
    set x_end {}
    foreach entry $entries next [lrange $entries 1 end] {
        lassign $entry w l drain gate source can
        set left $source
        set right $drain
        set joined 0
        if {$can && [llength $placed] && [lindex $placed end 7]} {
            lassign [lindex $placed end] x_last w_last l_last left_last right_last
            if {$w == $w_last && $l == $l_last} {
                if {$right_last eq $source} {
                    set joined 1
                } elseif {$right_last eq $drain && $gate ne "-"} {
                    set joined 1
                    set left $drain
                    set right $source
                }
            }
        }
        if {!$joined && $can && $gate ne "-" && [llength $next]} {
            lassign $next w_next l_next drain_next gate_next source_next can_next
            set nets_next [list $source_next $drain_next]
            if {$can_next && $w == $w_next && $l == $l_next && $source in $nets_next && $drain ni $nets_next} {
                set left $drain
                set right $source
            }
        }
        if {$x_end eq ""} {
            set x $x0
        } elseif {$joined} {
            set x [expr {$x_end - 0.3}]
        } else {
            set x [expr {$x_end + $gap_last}]
        }
        lappend placed [list $x $w $l $left $right $gate $joined $can]
        set x_end [expr {$x + $l + 0.68}]
        set gap_last [gap $source]
    }
    return [list $placed [expr {$x_end + $gap_last}]]
}

# Stubs of one row of fingers from x0, each as x, y at the device and net. A device entry is: w l
# drain gate source, with a gate of "-" for a dummy. Far gates and rail terminals take no stub, and
# a shared contact takes one.
proc row_stubs {type x0 y devices far_gates {chain {}}} {
    set rail_net [expr {$type eq "n" ? "vss" : "vdd"}]
    set stubs {}
    foreach finger [lindex [fingers $x0 $devices $chain] 0] {
        lassign $finger x w l left right gate joined
        if {$gate eq "-"} continue
        set y_body [expr {$type eq "n" ? $y + $w - 0.1 : $y + 0.1}]
        if {$gate ni $far_gates} {
            set y_pad [expr {$type eq "n" ? $y + $w + 0.45 : $y - 0.45}]
            lappend stubs [list [expr {$x + 0.34 + $l / 2.0}] $y_pad $gate]
        }
        if {$left ne $rail_net && !$joined} {lappend stubs [list [expr {$x + 0.15}] $y_body $left]}
        if {$right ne $rail_net} {lappend stubs [list [expr {$x + $l + 0.53}] $y_body $right]}
    }
    return $stubs
}

# Draws one row and its stubs, and returns the end of the row and the far gate contacts
proc row {type x0 y devices track y_rail far_gates {chain {}}} {
    set rail_net [expr {$type eq "n" ? "vss" : "vdd"}]
    set far {}
    lassign [fingers $x0 $devices $chain] placed x_end
    foreach finger $placed {
        lassign $finger x w l left right gate joined
        if {$gate eq "-"} {
            mos_dummy $type $x $y $w $l $y_rail
            continue
        }
        set is_far [expr {$gate in $far_gates}]
        mos $type $x $y $w $l $is_far
        if {$is_far} {
            lappend far [list [expr {$x + 0.34 + $l / 2.0}] [expr {$y + $w + 0.45}] $gate]
        }
        foreach xc [list [expr {$x + 0.15}] [expr {$x + $l + 0.53}]] net [list $left $right] {
            if {$net eq $rail_net} {wire $xc [expr {$y + $w / 2.0}] $y_rail}
        }
    }
    foreach stub [row_stubs $type $x0 $y $devices $far_gates $chain] {
        lassign $stub xs ys net
        tap $xs $ys [dict get $track $net]
    }
    return [list $x_end $far]
}

# A Metal1 stub from one row must not run beside a stub of another net from the other row, so the
# PMOS row is shifted until none does
proc clear_shift {nstubs pmos yp track far_gates chain} {
    for {set k 0} {$k < 200} {incr k} {
        set x0 [expr {$k * 0.025}]
        set clear 1
        foreach b [row_stubs p $x0 $yp $pmos $far_gates $chain] {
            foreach a $nstubs {
                if {abs([lindex $a 0] - [lindex $b 0]) < 0.5 && [lindex $a 2] ne [lindex $b 2]
                        && [dict get $track [lindex $a 2]] + 0.3 > [dict get $track [lindex $b 2]]} {
                    set clear 0
                    break
                }
            }
            if {!$clear} break
        }
        if {$clear} {return $x0}
    }
    error "no shift of the PMOS row clears its stubs"
}

# Contacts along the channel side of a guard ring, between the stubs that cross it
proc ring_contacts {contact y x1 x2 xs_stub} {
    set placed {}
    set last -100.0
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.5} {set x [expr {$x + 0.05}]} {
        set free 1
        foreach xs $xs_stub {
            if {abs($xs - $x) < 0.55} {set free 0; break}
        }
        if {$free && $x - $last >= 4.0} {
            square $contact $x $y 0.08
            square m1 $x $y 0.18
            if {$x - $last > 11.0 && $last > -100.0} {error "guard ring contacts $last and $x too far apart"}
            set last $x
            lappend placed $x
        }
    }
    return $placed
}

proc guard_ring {tap contact x1 y1 x2 y2 channel_y rail_y xs_stub} {
    rect $tap [expr {$x1 - 0.2}] [expr {$channel_y - 0.2}] [expr {$x2 + 0.2}] [expr {$channel_y + 0.2}]
    rect $tap [expr {$x1 - 0.2}] [expr {$rail_y - 0.2}] [expr {$x2 + 0.2}] [expr {$rail_y + 0.2}]
    rect $contact $x1 [expr {$rail_y - 0.08}] $x2 [expr {$rail_y + 0.08}]
    foreach x [list $x1 $x2] {
        rect $tap [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.3}] [expr {$x + 0.08}] [expr {$y2 - 0.3}]
        rect m1 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 - 0.25}]
    }
    return [ring_contacts $contact $channel_y [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] $xs_stub]
}

# Both rows with their tracks, guard rings and rails. names lists the tracks from the bottom, "-"
# for a grounded shield. extra gives points outside the rows that a track must reach, as net x.
# The block starts at y0, and only a block with labelled set labels its rails. chain lists the
# drain nets whose fingers share diffusion. Returns a dict of the geometry that the cell needs for
# its own wiring.
proc two_rows {nmos pmos names far_gates extra {y0 0.0} {labelled 1} {chain {}}} {
    set w_n 0
    foreach {w l drain gate source} $nmos {set w_n [expr {max($w_n, $w)}]}
    set w_p 0
    foreach {w l drain gate source} $pmos {set w_p [expr {max($w_p, $w)}]}

    # TRACKS
    set y_ring_n [expr {$y0 + $w_n + 1.2}]
    set y [expr {$y_ring_n + 0.7}]
    set track {}
    set shields {}
    foreach net $names {
        if {$net eq "-"} {lappend shields $y} else {dict set track $net $y}
        set y [expr {$y + 0.6}]
    }
    set yp [expr {$y + 1.3}]
    set y_vss [expr {$y0 - 0.8}]
    set y_vdd [expr {$yp + $w_p + 2.0}]

    # ROWS
    set nstubs [row_stubs n 0.0 $y0 $nmos {} $chain]
    set x0 [clear_shift $nstubs $pmos $yp $track $far_gates $chain]
    set pstubs [row_stubs p $x0 $yp $pmos $far_gates $chain]
    set x_n [lindex [row n 0.0 $y0 $nmos $track $y_vss {} $chain] 0]
    lassign [row p $x0 $yp $pmos $track $y_vdd $far_gates $chain] x_p far

    # Two stubs of one net that land side by side on their track are joined into one contact
    foreach a $nstubs {
        foreach b $pstubs {
            lassign $a x_a y_a net_a
            lassign $b x_b y_b net_b
            if {$net_a ne $net_b || abs($x_a - $x_b) >= 0.5} continue
            set y [dict get $track $net_a]
            rect m1 [expr {min($x_a, $x_b) - 0.15}] [expr {$y - 0.15}] [expr {max($x_a, $x_b) + 0.15}] [expr {$y + 0.15}]
            rect v1 [expr {min($x_a, $x_b) - 0.1}] [expr {$y - 0.1}] [expr {max($x_a, $x_b) + 0.1}] [expr {$y + 0.1}]
        }
    }

    # Metal2 over the span of each track's stubs and extra points
    set span {}
    foreach stub [concat $nstubs $pstubs] {
        dict lappend span [lindex $stub 2] [lindex $stub 0]
    }
    foreach {net x} $extra {dict lappend span $net $x}
    set x_left 0.0
    set x_right [expr {max($x_n, $x_p)}]
    dict for {net xs} $span {
        set xs [lsort -real $xs]
        set y [dict get $track $net]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
        dict set ends $net [list [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
    }

    # GUARD RINGS
    # The channel side is contacted only between the stubs that cross it. Shield tracks are tied
    # to the NMOS ring at those contacts.
    foreach type {n p} stubs [list $nstubs $pstubs] {
        set xs_stub($type) {}
        foreach stub $stubs {lappend xs_stub($type) [lindex $stub 0]}
    }
    set contacts [guard_ring psd psc -1.0 $y_vss $x_n $y_ring_n $y_ring_n $y_vss $xs_stub(n)]
    if {[llength $shields]} {
        foreach y $shields {
            rect m2 -1.0 [expr {$y - 0.15}] $x_right [expr {$y + 0.15}]
        }
        foreach x $contacts {
            wire $x $y_ring_n [expr {[lindex $shields end] + 0.15}]
            foreach y $shields {
                square m1 $x $y 0.15
                square v1 $x $y 0.1
            }
        }
    }
    rect nwell -1.8 [expr {$yp - 1.7}] [expr {$x_p + 0.8}] [expr {$y_vdd + 0.7}]
    guard_ring nsd nsc -1.0 [expr {$yp - 1.1}] $x_p $y_vdd [expr {$yp - 1.1}] $y_vdd $xs_stub(p)
    foreach net {vss vdd} y [list $y_vss $y_vdd] x2 [list $x_n $x_p] {
        if {$labelled} {
            pin $net m1 -1.2 [expr {$y - 0.4}] [expr {$x2 + 0.2}] [expr {$y + 0.4}]
        } else {
            rect m1 -1.2 [expr {$y - 0.4}] [expr {$x2 + 0.2}] [expr {$y + 0.4}]
        }
    }

    # FAR GATES
    # Taken from the top, clear of the channel: the first net joins on Metal2 above the vdd rail,
    # the second climbs to Metal3 just below that line and joins above it
    set y_first [expr {$y_vdd + 1.2}]
    set y_second [expr {$y_vdd + 2.0}]
    set far_xs {}
    foreach gate $far {
        lassign $gate x y net
        square v1 $x $y 0.1
        dict lappend far_xs $net $x
        if {$net eq [lindex $far_gates 0]} {
            rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y_first + 0.15}]
        } else {
            rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y_first - 0.45}]
            square v2 $x [expr {$y_first - 0.6}] 0.1
            rect m3 [expr {$x - 0.15}] [expr {$y_first - 0.8}] [expr {$x + 0.15}] [expr {$y_second + 0.15}]
        }
    }
    dict for {net xs} $far_xs {
        set xs [lsort -real $xs]
        set layer [expr {$net eq [lindex $far_gates 0] ? "m2" : "m3"}]
        set y [expr {$net eq [lindex $far_gates 0] ? $y_first : $y_second}]
        rect $layer [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
        pin $net $layer [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs 0] + 0.15}] [expr {$y + 0.15}]
    }

    return [dict create track $track ends $ends x_n $x_n x_right $x_right y_vss $y_vss y_vdd $y_vdd yp $yp]
}

# Pin at the left or right end of a track
proc track_pin {rows net side} {
    set y [dict get $rows track $net]
    lassign [dict get $rows ends $net] x1 x2
    if {$side eq "left"} {
        rect m2 [expr {$x1 - 2.0}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        pin $net m2 [expr {$x1 - 2.0}] [expr {$y - 0.15}] [expr {$x1 - 1.0}] [expr {$y + 0.15}]
    } else {
        set x_end [expr {[dict get $rows x_right] + 2.0}]
        rect m2 $x1 [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
        pin $net m2 [expr {$x_end - 1.0}] [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
    }
}

proc read_pcells {} {
    if {[cellname list exists rppd_56p47] eq 0} {
        gds readonly true
        gds read pcells.gds
    }
}

proc place {cell x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# CMFB OF THE LNA
proc lna_cmfb {} {
    read_pcells
    new_cell lna_cmfb

    # NMOS ROW
    # Followers around the reference follower, their current sources beside the ib diode, the
    # sense mirror, each group between dummies
    set follow_p {1 1 vdd outp shift_p}
    set follow_n {1 1 vdd outn shift_n}
    set nmos [list 1 1 vss - vss {*}$follow_p 1 1 vdd vref reference {*}$follow_n 1 1 vss - vss \
        1 2 vss - vss 1 2 shift_p ib vss 1 2 reference ib vss 2 2 ib ib vss 1 2 shift_n ib vss \
        1 2 vss - vss \
        1 4 vss - vss 1 4 cmc sense vss 1 4 sense sense vss 1 4 follow follow vss 1 4 vss - vss]

    # PMOS ROW
    # The tails ABBA beside the CMFB output diode, and the sense pair split in two fingers each and
    # laid ABBA between dummies, so both halves share one centroid
    set tail_a {1 2 source_a vload vdd}
    set tail_b {1 2 source_b vload vdd}
    set sense {4 1 sense average source_a}
    set follow {4 1 follow reference source_b}
    set pmos [list 2 2 vdd - vdd {*}$tail_a {*}$tail_b {*}$tail_b {*}$tail_a 1 1 cmc cmc vdd 1 1 vdd - vdd \
        4 1 vdd - vdd {*}$sense {*}$follow {*}$follow {*}$sense 4 1 vdd - vdd]

    # RESISTORS
    # RA and RB from the follower sources to the average node, RD between the two tails
    set y_ra -3.0
    set y_rb -5.0
    set y_rd -7.0
    set extra [list average -0.28 shift_p 50.28 average 2.72 shift_n 53.28 source_a 5.72 source_b 31.28]
    set names {ib outp outn vref vdd shift_p shift_n reference sense cmc follow average vload source_a source_b}
    set rows [two_rows $nmos $pmos $names {} $extra]
    set track [dict get $rows track]
    place rhigh_50 0 $y_ra
    place rhigh_50 3.0 $y_rb
    place rhigh_25 6.0 $y_rd
    foreach {net x} $extra y [list $y_ra $y_ra $y_rb $y_rb $y_rd $y_rd] {
        riser $x $y [dict get $track $net]
    }

    # AVERAGING CAPACITORS
    # Right of the rows. Top plates to shift_p and shift_n through TopVia1 beside the plate, bottom
    # plates joined on Metal5 and taken down to the average track.
    set x_caps [expr {[dict get $rows x_right] + 8.0}]
    set y_cap [expr {[dict get $rows yp] + 3.0}]
    set y_tab [expr {$y_cap + 5.2}]
    foreach net {shift_p shift_n} x [list $x_caps [expr {$x_caps + 10.0}]] {
        square m5 $x $y_cap 3.6
        square mimcap $x $y_cap 3.0
        square mimcc $x $y_cap 2.8
        square m6 $x $y_cap 2.8
        rect m6 [expr {$x - 0.82}] [expr {$y_cap + 2.0}] [expr {$x + 0.82}] [expr {$y_tab + 0.8}]
        square m5 $x $y_tab 0.6
        square v5 $x $y_tab 0.31
        square v4 $x $y_tab 0.2
        square m4 $x $y_tab 0.25
        via 3 $x $y_tab
        set x_down [expr {$net eq "shift_p" ? $x - 4.5 : $x + 4.5}]
        rect m3 [expr {min($x, $x_down) - 0.15}] [expr {$y_tab - 0.15}] [expr {max($x, $x_down) + 0.15}] [expr {$y_tab + 0.15}]
        set y [dict get $track $net]
        rect m3 [expr {$x_down - 0.15}] [expr {$y - 0.2}] [expr {$x_down + 0.15}] [expr {$y_tab + 0.15}]
        square v2 $x_down $y 0.1
        rect m2 [lindex [dict get $rows ends $net] 0] [expr {$y - 0.15}] [expr {$x_down + 0.2}] [expr {$y + 0.15}]
    }
    set x_mid [expr {$x_caps + 5.0}]
    rect m5 [expr {$x_caps + 3.0}] [expr {$y_cap - 0.5}] [expr {$x_caps + 7.0}] [expr {$y_cap + 0.5}]
    square v4 $x_mid $y_cap 0.2
    square m4 $x_mid $y_cap 0.25
    square v3 $x_mid $y_cap 0.15
    set y [dict get $track average]
    rect m3 [expr {$x_mid - 0.15}] [expr {$y - 0.2}] [expr {$x_mid + 0.15}] [expr {$y_cap + 0.25}]
    square v2 $x_mid $y 0.1
    rect m2 [lindex [dict get $rows ends average] 0] [expr {$y - 0.15}] [expr {$x_mid + 0.2}] [expr {$y + 0.15}]

    # NMOS drains on vdd reach the rail through a Metal3 riser at the left edge
    set x_vdd -2.6
    set y [dict get $track vdd]
    rect m2 [expr {$x_vdd - 0.2}] [expr {$y - 0.15}] [lindex [dict get $rows ends vdd] 0] [expr {$y + 0.15}]
    riser $x_vdd [dict get $rows y_vdd] $y
    rect m1 [expr {$x_vdd - 0.2}] [expr {[dict get $rows y_vdd] - 0.4}] -1.2 [expr {[dict get $rows y_vdd] + 0.4}]

    # PORTS
    foreach net {ib outp outn vref} {track_pin $rows $net left}
    foreach net {cmc vload} {track_pin $rows $net right}

    write_cell lna_cmfb
}

# OTA OF THE LNA
proc lna_ota {} {
    read_pcells
    new_cell lna_ota

    # BIAS BLOCK
    # Every mirror finger has the width of the unit it copies, because at low overdrive the kit's
    # narrow-width effect doubles the current per micron between 2 um and 9 um fingers. The tails
    # take the lower block: each tail in 36 fingers, half on each side of the devices that share
    # its gate, between dummies.
    set tail {2 2 tail_n ib vss}
    set nmos [list 2 2 vss - vss {*}[lrepeat 18 {*}$tail] 2 2 bias_p ib vss 2 2 ib ib vss \
        {*}[lrepeat 3 2 2 replica_tail ib rt_upper] {*}[lrepeat 3 2 2 rt_upper ib rt_lower] \
        {*}[lrepeat 3 2 2 rt_lower ib vss] 2 2 bias_top ib vss {*}[lrepeat 18 {*}$tail] 2 2 vss - vss]
    set tail {2 2 tail_p bias_p vdd}
    set pmos [list 2 2 vdd - vdd {*}[lrepeat 18 {*}$tail] 4 2 boost_p bias_p vdd 4 2 bias_p bias_p vdd \
        {*}[lrepeat 3 2 2 rp_upper bias_p vdd] {*}[lrepeat 3 2 2 rp_lower bias_p rp_upper] \
        {*}[lrepeat 3 2 2 replica_tail_p bias_p rp_lower] 4 2 boost_m bias_p vdd {*}[lrepeat 18 {*}$tail] 2 2 vdd - vdd]
    set names {ib tail_n replica_tail rt_upper rt_lower bias_top bias_p boost_p boost_m tail_p replica_tail_p
        rp_lower rp_upper}
    set chain {tail_n replica_tail rt_upper rt_lower tail_p replica_tail_p rp_lower rp_upper}
    set bias [two_rows $nmos $pmos $names {} {} 0.0 1 $chain]

    # SIGNAL BLOCK
    # NMOS: the pair ABBA ABBA with the replica pair at its ends, the cascodes ABBA with the replica
    # cascodes at their ends, the boosters, each group between dummies. PMOS: the loads ABBA left of
    # the replica load and mirrored right of it, with the CMFB trim at the ends, the cascodes on
    # either side of the replica cascode and the bias_top diode, and the input pair ABBA with the
    # replica pair at its ends. The tails, loads and replica groups share diffusion between fingers.
    set pair_p {10 1 fold_p gnp tail_n}
    set pair_m {10 1 fold_m gnm tail_n}
    set nmos [list 10 1 vss - vss 1.5 1 replica_fold gnp replica_tail {*}$pair_p {*}$pair_m {*}$pair_m \
        {*}$pair_p {*}$pair_p {*}$pair_m {*}$pair_m {*}$pair_p 1.5 1 replica_fold gnm replica_tail 10 1 vss - vss]
    set cascode_p {8 2 outp boost_p fold_p}
    set cascode_m {8 2 outn boost_m fold_m}
    lappend nmos 8 2 vss - vss 0.45 2 vload boost_p replica_fold {*}$cascode_p {*}$cascode_m {*}$cascode_m \
        {*}$cascode_p 0.45 2 vload boost_m replica_fold 8 2 vss - vss \
        0.7 2 boost_p fold_p vss 0.7 2 boost_m fold_m vss 0.7 2 vss - vss
    set load_p {1 2 load_p vload vdd}
    set load_m {1 2 load_m vload vdd}
    set loads [list {*}$load_p {*}$load_m {*}$load_m {*}$load_p]
    set loads_mirrored [list {*}$load_m {*}$load_p {*}$load_p {*}$load_m]
    set pmos [list 3 1 vdd - vdd 3 1 load_p cmc vdd {*}[lrepeat 4 {*}$loads] {*}$load_p \
        1 2 rl_mid vload vdd 1 2 replica_load vload rl_mid 1 2 replica_load vload rl_mid 1 2 rl_mid vload vdd \
        {*}$load_m {*}[lrepeat 4 {*}$loads_mirrored] 3 1 load_m cmc vdd 3 1 vdd - vdd]
    lappend pmos 10 1 vdd - vdd 10 1 outp bias_top load_p 0.56 1 vload bias_top replica_load \
        2 1 bias_top bias_top top_drop 10 1 outn bias_top load_m 10 1 vdd - vdd
    set input_p {10 0.35 fold_p sump tail_p}
    set input_m {10 0.35 fold_m summ tail_p}
    lappend pmos 10 0.35 vdd - vdd 0.56 0.35 replica_fold sump replica_tail_p {*}$input_p {*}$input_m \
        {*}$input_m {*}$input_p 0.56 0.35 replica_fold summ replica_tail_p 10 0.35 vdd - vdd

    set y0 [expr {[dict get $bias y_vdd] + 3.2}]
    set names {- gnp - gnm - tail_n replica_tail fold_p fold_m boost_p boost_m replica_fold outp outn
        vload bias_top load_p load_m cmc tail_p replica_tail_p replica_load rl_mid top_drop}
    set signal [two_rows $nmos $pmos $names {summ sump} {} $y0 0 {load_p load_m rl_mid replica_load}]
    set track [dict get $signal track]

    # RT folded into eight legs right of the NMOS row, both ends on the left
    set x_rt [expr {[dict get $signal x_n] + 2.0}]
    set y_rt [expr {$y0 + 6.0}]
    set y_end [expr {$y_rt - 4.76}]
    set x_drop [expr {$x_rt - 1.28}]
    set y [dict get $track top_drop]
    rect m2 [expr {$x_drop - 0.2}] [expr {$y - 0.15}] [lindex [dict get $signal ends top_drop] 1] [expr {$y + 0.15}]
    place rppd_56p47 $x_rt $y_rt
    rect m1 $x_drop [expr {$y_end - 0.13}] [expr {$x_rt - 0.28}] [expr {$y_end + 0.13}]
    square m1 $x_drop $y_end 0.2
    riser $x_drop $y_end $y
    set y_vdd [dict get $signal y_vdd]
    riser [expr {$x_rt - 0.28}] $y_rt $y_vdd
    square m2 [expr {$x_rt - 0.28}] $y_vdd 0.2
    square v1 [expr {$x_rt - 0.28}] $y_vdd 0.1

    # LINKS BETWEEN THE BLOCKS
    # Shared nets on Metal3 risers right of both blocks, rails on Metal3 risers at the left edge
    set x [expr {max([dict get $signal x_right], $x_rt + 58.8) + 1.5}]
    foreach net {tail_n tail_p replica_tail replica_tail_p boost_p boost_m bias_top} {
        set y1 [dict get $bias track $net]
        set y2 [dict get $track $net]
        foreach block [list $bias $signal] y [list $y1 $y2] {
            set x1 [lindex [dict get $block ends $net] 1]
            rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
        }
        rect m3 [expr {$x - 0.15}] [expr {$y1 - 0.2}] [expr {$x + 0.15}] [expr {$y2 + 0.2}]
        square v2 $x $y1 0.1
        square v2 $x $y2 0.1
        set x [expr {$x + 0.6}]
    }
    foreach net {vss vdd} x {-2.0 -2.8} {
        set y1 [dict get $bias y_$net]
        set y2 [dict get $signal y_$net]
        foreach y [list $y1 $y2] {
            rect m1 [expr {$x - 0.2}] [expr {$y - 0.4}] -1.2 [expr {$y + 0.4}]
            square m2 $x $y 0.2
            square v1 $x $y 0.1
            square v2 $x $y 0.1
        }
        rect m3 [expr {$x - 0.15}] [expr {$y1 - 0.2}] [expr {$x + 0.15}] [expr {$y2 + 0.2}]
    }

    # PORTS
    track_pin $bias ib left
    foreach net {gnp gnm} {track_pin $signal $net left}
    foreach net {outp outn cmc vload} {track_pin $signal $net right}

    write_cell lna_ota
}

# One NMOS switch with its first contact at the top left, its second at the bottom right and the
# gate contact below, so that the two sides never run side by side in metal
proc nswitch {x yt w} {
    set yb [expr {$yt - $w}]
    rect ndiff $x $yb [expr {$x + 0.81}] $yt
    rect poly [expr {$x + 0.34}] [expr {$yb - 0.6}] [expr {$x + 0.47}] [expr {$yt + 0.18}]
    rect poly [expr {$x + 0.255}] [expr {$yb - 0.6}] [expr {$x + 0.555}] [expr {$yb - 0.3}]
    rect pc [expr {$x + 0.325}] [expr {$yb - 0.53}] [expr {$x + 0.485}] [expr {$yb - 0.37}]
    rect m1 [expr {$x + 0.275}] [expr {$yb - 0.72}] [expr {$x + 0.535}] [expr {$yb - 0.32}]

    # Under 0.67 um the contacts are single squares on the centre line. Their pads run outwards to
    # vias clear of the diffusion, so the two sides' Metal2 still never run side by side.
    if {$w < 0.67} {
        set y [expr {$yt - $w / 2.0}]
        rect ndc [expr {$x + 0.07}] [expr {$y - 0.08}] [expr {$x + 0.23}] [expr {$y + 0.08}]
        rect m1 [expr {$x - 0.45}] [expr {$y - 0.15}] [expr {$x + 0.28}] [expr {$y + 0.15}]
        rect ndc [expr {$x + 0.58}] [expr {$y - 0.08}] [expr {$x + 0.74}] [expr {$y + 0.08}]
        rect m1 [expr {$x + 0.53}] [expr {$y - 0.15}] [expr {$x + 1.26}] [expr {$y + 0.15}]
        square v1 [expr {$x - 0.25}] $y 0.1
        square v1 [expr {$x + 1.06}] $y 0.1
        return
    }
    rect ndc [expr {$x + 0.07}] [expr {$yt - 0.6}] [expr {$x + 0.23}] [expr {$yt - 0.07}]
    rect m1 [expr {$x + 0.02}] [expr {$yt - 0.65}] [expr {$x + 0.28}] [expr {$yt - 0.02}]
    rect ndc [expr {$x + 0.58}] [expr {$yb + 0.07}] [expr {$x + 0.74}] [expr {$yb + 0.6}]
    rect m1 [expr {$x + 0.53}] [expr {$yb + 0.02}] [expr {$x + 0.79}] [expr {$yb + 0.65}]
    square v1 [expr {$x + 0.15}] [expr {$yt - 0.3}] 0.1
    square v1 [expr {$x + 0.66}] [expr {$yb + 0.35}] 0.1
}

# One bit: the select switch, the park switch 4 um to its right, and the two code inverters.
# The switch node leaves upwards, sum and park downwards.
proc switch_slice {bit xs w yt y_bus y_sum y_park y0} {
    set yb [expr {$yt - $w}]
    set xp [expr {$xs + 4.0}]
    nswitch $xs $yt $w
    nswitch $xp $yt $w

    # Via columns of the two sides, where nswitch puts them
    if {$w < 0.67} {
        set dx_node -0.25
        set dx_line 1.06
        set y_node_via [expr {$yt - $w / 2.0 - 0.15}]
        set y_line_via [expr {$yt - $w / 2.0 + 0.15}]
    } else {
        set dx_node 0.15
        set dx_line 0.66
        set y_node_via [expr {$yt - 0.45}]
        set y_line_via [expr {$yb + 0.5}]
    }

    # Switch node up to its bus
    set y_node [expr {$yt + 0.8}]
    foreach x [list $xs $xp] {
        set x [expr {$x + $dx_node}]
        rect m2 [expr {$x - 0.15}] $y_node_via [expr {$x + 0.15}] [expr {$y_node + 0.25}]
        square v2 $x $y_node 0.1
    }
    rect m3 [expr {$xs + $dx_node - 0.25}] [expr {$y_node - 0.25}] [expr {$xp + 0.4}] [expr {$y_node + 0.25}]
    set x [expr {$xs + 2.15}]
    square v2 $x $y_node 0.1
    rect m2 [expr {$x - 0.15}] [expr {$y_node - 0.25}] [expr {$x + 0.15}] [expr {$y_bus + 0.25}]
    square v2 $x $y_bus 0.1

    # Sum and park down to their lines
    foreach x [list $xs $xp] y [list $y_sum $y_park] {
        set x [expr {$x + $dx_line}]
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.25}] [expr {$x + 0.1}] $y_line_via
        square v2 $x $y 0.1
        square m3 $x $y 0.25
    }

    # Grounded Metal2 between the sum and park lines, down to the ground line under the sum line
    set x [expr {$xs + 2.66}]
    rect m2 [expr {$x - 0.15}] -50.25 [expr {$x + 0.15}] [expr {$yt - 0.3}]
    square v2 $x -50.0 0.1

    # Code inverters: g to select, select to parked
    set x_select [expr {$xs - 0.255}]
    set x_parked [expr {$xp - 0.255}]
    inverter $x_select $y0
    inverter $x_parked $y0
    foreach x [list $xs $xp] {
        rect m1 [expr {$x + 0.275}] [expr {$y0 + 2.2}] [expr {$x + 0.535}] [expr {$yb - 0.5}]
    }
    rect m1 [expr {$xs + 0.5}] [expr {$y0 + 0.8}] [expr {$x_parked + 0.1}] [expr {$y0 + 1.0}]
    pin g$bit m1 [expr {$x_select - 1.5}] [expr {$y0 + 0.8}] [expr {$x_select + 0.1}] [expr {$y0 + 1.0}]

    # Well and substrate ties
    set x [expr {$xs - 1.0}]
    rect nsd [expr {$x - 0.3}] [expr {$y0 + 2.5}] [expr {$x + 0.3}] [expr {$y0 + 2.9}]
    rect nsc [expr {$x - 0.08}] [expr {$y0 + 2.62}] [expr {$x + 0.08}] [expr {$y0 + 2.78}]
    rect m1 [expr {$x - 0.2}] [expr {$y0 + 2.5}] [expr {$x + 0.2}] [expr {$y0 + 3.1}]
    square v1 $x [expr {$y0 + 2.95}] 0.1
    rect psd [expr {$x - 0.3}] [expr {$y0 - 0.9}] [expr {$x + 0.3}] [expr {$y0 - 0.5}]
    rect psc [expr {$x - 0.08}] [expr {$y0 - 0.78}] [expr {$x + 0.08}] [expr {$y0 - 0.62}]
}

# NMOS of 0.5 um under PMOS of 1 um, common gate, input contact on the left between them
proc inverter {x0 y0} {
    rect ndiff $x0 $y0 [expr {$x0 + 0.81}] [expr {$y0 + 0.5}]
    rect pdiff $x0 [expr {$y0 + 1.3}] [expr {$x0 + 0.81}] [expr {$y0 + 2.3}]
    rect poly [expr {$x0 + 0.34}] [expr {$y0 - 0.18}] [expr {$x0 + 0.47}] [expr {$y0 + 2.48}]
    rect poly [expr {$x0 + 0.03}] [expr {$y0 + 0.75}] [expr {$x0 + 0.47}] [expr {$y0 + 1.05}]
    rect pc [expr {$x0 + 0.1}] [expr {$y0 + 0.82}] [expr {$x0 + 0.26}] [expr {$y0 + 0.98}]
    rect m1 [expr {$x0 + 0.05}] [expr {$y0 + 0.77}] [expr {$x0 + 0.31}] [expr {$y0 + 1.03}]
    rect ndc [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x0 + 0.23}] [expr {$y0 + 0.43}]
    rect ndc [expr {$x0 + 0.58}] [expr {$y0 + 0.07}] [expr {$x0 + 0.74}] [expr {$y0 + 0.43}]
    rect pdc [expr {$x0 + 0.07}] [expr {$y0 + 1.37}] [expr {$x0 + 0.23}] [expr {$y0 + 2.23}]
    rect pdc [expr {$x0 + 0.58}] [expr {$y0 + 1.37}] [expr {$x0 + 0.74}] [expr {$y0 + 2.23}]
    rect m1 [expr {$x0 + 0.53}] [expr {$y0 + 0.02}] [expr {$x0 + 0.79}] [expr {$y0 + 2.28}]
    rect m1 [expr {$x0 + 0.02}] [expr {$y0 - 0.5}] [expr {$x0 + 0.28}] [expr {$y0 + 0.48}]
    rect m1 [expr {$x0 + 0.02}] [expr {$y0 + 1.32}] [expr {$x0 + 0.28}] [expr {$y0 + 3.1}]
    square v1 [expr {$x0 + 0.15}] [expr {$y0 + 2.95}] 0.1
}

fbarray
lna_cmfb
lna_ota
quit -noprompt
