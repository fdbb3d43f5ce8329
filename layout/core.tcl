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

proc fbarray {} {
    global columns rows
    file delete -force fbarray.mag fbarray.gds
    load fbarray
    box values 0 0 0 0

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
        rect m6 [expr {$x - 0.82}] [expr {[cy -1] - 1.85}] [expr {$x + 0.82}] [expr {[cy $rows] + 1.85}]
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
    set widths {0 1.0 1 2.0 2 4.0 3 8.0}
    foreach bit {0 1 2 3} {
        set xs_of($bit) [list [expr {[dict get $slice_x $bit] + 2.15}]]
    }

    # STRAPS
    set strap_top [expr {[cy $rows] + 7.5}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [cx $c]
        if {[lsearch $sum_columns $c] >= 0} {
            set bottom [expr {$c == $centre ? -1 : 0}]
            rect m7 [expr {$x - 1.0}] [expr {[cy $bottom] - 1.0}] [expr {$x + 1.0}] $strap_top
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
    # The sum straps meet in a TopMetal2 bar above the array, which runs down the right side, clear
    # of every other net, to the sum line of the switches. The right side is nearer the switches,
    # which keeps the Metal3 sum line short.
    set x_sum [expr {[cx $columns] + 14.0}]
    set y_sum -48.5
    rect m7 [expr {[cx 0] - 1.0}] [expr {$strap_top - 2.0}] [expr {$x_sum + 1.0}] $strap_top
    rect m7 [expr {$x_sum - 1.0}] [expr {$y_sum - 1.0}] [expr {$x_sum + 1.0}] $strap_top
    bus_stack $x_sum $y_sum
    set x_end [expr {[dict get $slice_x 3] + 1.0}]
    rect m3 [expr {$x_ground - 0.3}] -50.3 [expr {[dict get $slice_x 3] + 5.5}] -49.7
    via 2 $x_ground -50.0
    pin sum m3 [expr {[dict get $slice_x 0] + 0.3}] [expr {$y_sum - 0.3}] [expr {$x_sum + 0.5}] [expr {$y_sum + 0.3}]

    # SWITCH SLICES
    set y_top -38.0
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

    save fbarray
    gds write fbarray.gds
}

# CMFB OF THE LNA
# Drawn from the lna_cmfb schematic as of commit 44aba17. NMOS along y = 0 with their gate contacts
# above, PMOS along y = 13.5 in one well with their gate contacts below, and every net of the two
# rows on its own Metal2 track in the channel between them. Resistors are the kit's PCells, laid
# below the NMOS row.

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

# Metal3 riser from a point on Metal1 up to a Metal2 track, or to a Metal3 end
proc riser {x y y_track {onto_track 1}} {
    square m2 $x $y 0.2
    square v1 $x $y 0.1
    square v2 $x $y 0.1
    if {$onto_track} {square v2 $x $y_track 0.1}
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

proc lna_cmfb {} {
    file delete -force lna_cmfb.mag lna_cmfb.gds
    gds readonly true
    gds read pcells.gds
    load lna_cmfb
    box values 0 0 0 0

    # TRACKS
    set track {vref 3.4 ib 4.2 reference 5.0 sense 5.8 cmc 6.6 follow 7.4 bias_p 8.2 source_a 9.8 source_b 10.6 average 11.4}
    set y_vss -0.8
    set y_vdd 18.7
    set yp 13.5

    # NMOS ROW
    # The ib mirror, then the sense mirror, each between dummies
    foreach x {0 14.72 25.76 29.44} {mos_dummy n $x 0 2 2 $y_vss}
    set nmos {
        3.68 2 bias_p ib vss
        7.36 2 ib ib vss
        11.04 2 reference ib vss
        18.4 2 sense sense vss
        22.08 2 cmc sense vss
        33.12 2 follow follow vss
        36.8 1 vdd vref reference
    }
    foreach {x l drain gate source} $nmos {
        mos n $x 0 2 $l
        set length [expr {$l + 0.68}]
        set xs [expr {$x + 0.15}]
        set xd [expr {$x + $length - 0.15}]
        set xg [expr {$x + 0.34 + $l / 2.0}]
        tap $xg 2.45 [dict get $track $gate]
        if {$source eq "vss"} {wire $xs 1.0 $y_vss} else {tap $xs 1.9 [dict get $track $source]}
        if {$drain eq "vdd"} {wire $xd 1.9 $y_vdd} else {tap $xd 1.9 [dict get $track $drain]}
    }

    # PMOS ROW
    # The bias_p mirror with the CMFB output load, then the sense pair split in two fingers each
    # and laid ABBA between dummies, so both halves share one centroid
    foreach {x w l} {0 2 2 18.4 4 1 32.8 4 1} {mos_dummy p $x $yp $w $l $y_vdd}
    set pmos {
        3.68 4 2 bias_p bias_p vdd
        7.36 2 2 source_a bias_p vdd
        11.04 2 2 source_b bias_p vdd
        14.72 4 2 cmc cmc vdd
        22.08 4 1 sense average source_a
        24.76 4 1 follow reference source_b
        27.44 4 1 follow reference source_b
        30.12 4 1 sense average source_a
    }
    foreach {x w l drain gate source} $pmos {
        mos p $x $yp $w $l
        set length [expr {$l + 0.68}]
        set xs [expr {$x + 0.15}]
        set xd [expr {$x + $length - 0.15}]
        set xg [expr {$x + 0.34 + $l / 2.0}]
        tap $xg [expr {$yp - 0.45}] [dict get $track $gate]
        tap $xd [expr {$yp + 0.1}] [dict get $track $drain]
        if {$source eq "vdd"} {wire $xs [expr {$yp + 1.0}] $y_vdd} else {tap $xs [expr {$yp + 0.1}] [dict get $track $source]}
    }

    # RESISTORS
    # RA from lsp and RB from lsn to the average node, RD between the two tails
    foreach {cell x y} {rhigh_50 0 -4.0 rhigh_50 3.0 -6.5 rhigh_62 6.0 -9.0} {
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    riser -0.28 -4.0 [dict get $track average]
    riser 2.72 -6.5 [dict get $track average]
    riser 5.72 -9.0 [dict get $track source_a]
    riser 68.28 -9.0 [dict get $track source_b]
    riser 50.28 -4.0 22.2 0
    riser 53.28 -6.5 22.2 0

    # AVERAGING CAPACITORS
    # Top plates to lsp and lsn through TopVia1 beside the plate, bottom plates joined on Metal5
    foreach {x y_tab} {46.0 22.2 56.0 22.2} {
        square m5 $x 17.0 3.6
        square mimcap $x 17.0 3.0
        square mimcc $x 17.0 2.8
        square m6 $x 17.0 2.8
        rect m6 [expr {$x - 0.82}] 19.0 [expr {$x + 0.82}] [expr {$y_tab + 0.8}]
        square m5 $x $y_tab 0.6
        square v5 $x $y_tab 0.31
        square v4 $x $y_tab 0.2
        square m4 $x $y_tab 0.25
        via 3 $x $y_tab
    }
    rect m3 46.0 22.05 50.43 22.35
    rect m3 53.13 22.05 56.0 22.35
    rect m5 49.6 16.5 52.4 17.5
    square v4 51.0 17.0 0.2
    square m4 51.0 17.0 0.25
    square v3 51.0 17.0 0.15
    rect m3 50.85 [expr {[dict get $track average] - 0.2}] 51.15 17.25
    square v2 51.0 [dict get $track average] 0.1

    # TRACKS
    set spans {vref {37.64 40.0} ib {-2.0 12.38} reference {13.57 36.95} sense {19.74 31.65}
        cmc {16.06 40.0} follow {26.29 35.65} bias_p {5.02 12.38} source_a {5.72 30.27}
        source_b {13.57 68.28} average {-0.28 51.0}}
    foreach {net span} $spans {
        set y [dict get $track $net]
        rect m2 [expr {[lindex $span 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $span 1] + 0.2}] [expr {$y + 0.15}]
    }

    # GUARD RINGS
    # Contacted along three sides. The side facing the channel is contacted only between the
    # Metal1 stubs that cross it, often enough to stay within 6 um of a contact.
    foreach {tap contact x1 y1 x2 y2} [list psd psc -1.5 $y_vss 40.0 3.4 nsd nsc -0.8 11.8 35.6 $y_vdd] {
        set channel_side [expr {$tap eq "psd" ? $y2 : $y1}]
        set rail_side [expr {$tap eq "psd" ? $y1 : $y2}]
        rect $tap [expr {$x1 - 0.2}] [expr {$channel_side - 0.2}] [expr {$x2 + 0.2}] [expr {$channel_side + 0.2}]
        rect $tap [expr {$x1 - 0.2}] [expr {$rail_side - 0.2}] [expr {$x2 + 0.2}] [expr {$rail_side + 0.2}]
        rect $contact $x1 [expr {$rail_side - 0.08}] $x2 [expr {$rail_side + 0.08}]
        foreach x [list $x1 $x2] {
            rect $tap [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
            rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.3}] [expr {$x + 0.08}] [expr {$y2 - 0.3}]
            rect m1 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 - 0.25}]
        }
    }
    rect nwell -1.3 11.3 36.1 [expr {$y_vdd + 0.7}]
    foreach {contact y xs} {psc 3.4 {2.5 11.2 16.5 22.0 27.5 32.0} nsc 11.8 {3.0 11.1 14.8 19.7 26.94 33.5}} {
        foreach x $xs {
            square $contact $x $y 0.08
            square m1 $x $y 0.18
        }
    }

    # PORTS
    pin vdd m1 -1.0 [expr {$y_vdd - 0.4}] 39.0 [expr {$y_vdd + 0.4}]
    pin vss m1 -1.7 [expr {$y_vss - 0.4}] 40.2 [expr {$y_vss + 0.4}]
    pin lsp m3 50.13 -4.2 50.43 22.35
    pin lsn m3 53.13 -6.7 53.43 22.35
    pin vref m2 39.0 [expr {[dict get $track vref] - 0.15}] 40.2 [expr {[dict get $track vref] + 0.15}]
    pin cmc m2 39.0 [expr {[dict get $track cmc] - 0.15}] 40.2 [expr {[dict get $track cmc] + 0.15}]
    pin ib m2 -2.2 [expr {[dict get $track ib] - 0.15}] -1.0 [expr {[dict get $track ib] + 0.15}]

    save lna_cmfb
    gds write lna_cmfb.gds
}

# OTA OF THE LNA
# Drawn from the lna_ota schematic as of commit 44aba17, in the style of lna_cmfb: NMOS along y = 0,
# PMOS in one well above, every net of the two rows on its own Metal2 track in the channel between
# them. Multiplied devices are split into fingers, which LVS merges again. The NMOS pair sits in
# the middle of its row and the PMOS pair at the end of its row, each laid ABBA ABBA or ABBA
# between dummies. The PMOS pair takes its gates from the top, where sump and summ enter, so the
# summing nodes never reach the channel that carries the outputs.

# One row of fingers from x0. Each entry is: w l drain gate source, with a gate of "-" for a
# dummy. Stubs are recorded for the crossing check.
proc ota_row {type x0 y devices track rail {far_gates {}}} {
    global stubs
    set x $x0
    foreach {w l drain gate source} $devices {
        set length [expr {$l + 0.68}]
        set xs [expr {$x + 0.15}]
        set xd [expr {$x + $length - 0.15}]
        set xg [expr {$x + 0.34 + $l / 2.0}]
        set inward [expr {$type eq "n" ? 1 : -1}]
        set y_body [expr {$type eq "n" ? $y + $w - 0.1 : $y + 0.1}]
        if {$gate eq "-"} {
            mos_dummy $type $x $y $w $l $rail
        } elseif {[lsearch $far_gates $gate] >= 0} {
            mos $type $x $y $w $l 1
        } else {
            mos $type $x $y $w $l
            set y_pad [expr {$type eq "n" ? $y + $w + 0.45 : $y - 0.45}]
            tap $xg $y_pad [dict get $track $gate]
            lappend stubs [list $type $xg $y_pad [dict get $track $gate] $gate]
        }
        if {$gate ne "-"} {
            foreach xc [list $xs $xd] net [list $source $drain] {
                if {$net eq "vss" || $net eq "vdd"} {
                    wire $xc [expr {$y + $w / 2.0}] $rail
                } else {
                    tap $xc $y_body [dict get $track $net]
                    lappend stubs [list $type $xc $y_body [dict get $track $net] $net]
                }
            }
        }
        set x [expr {$x + $length + 1.0}]
    }
    return $x
}

# A Metal1 stub from one row must not run into a stub of another net from the other row. Two
# stubs of one net that land side by side on their track are joined into one contact.
proc check_stubs {} {
    global stubs
    foreach a $stubs {
        foreach b $stubs {
            lassign $a type_a x_a y1_a y2_a net_a
            lassign $b type_b x_b y1_b y2_b net_b
            if {$type_a ne "n" || $type_b ne "p" || abs($x_a - $x_b) >= 0.45} continue
            if {$net_a eq $net_b} {
                rect m1 [expr {min($x_a, $x_b) - 0.15}] [expr {$y2_a - 0.15}] [expr {max($x_a, $x_b) + 0.15}] [expr {$y2_a + 0.15}]
                rect v1 [expr {min($x_a, $x_b) - 0.1}] [expr {$y2_a - 0.1}] [expr {max($x_a, $x_b) + 0.1}] [expr {$y2_a + 0.1}]
            } elseif {max($y1_a, $y2_a) + 0.3 > min($y1_b, $y2_b)} {
                error "stubs of $net_a and $net_b cross at x = $x_a"
            }
        }
    }
}

# Contacts along the channel side of a guard ring, between the stubs that cross it
proc ring_contacts {contact y x1 x2} {
    global stubs
    set placed {}
    set last -100.0
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.5} {set x [expr {$x + 0.05}]} {
        set free 1
        foreach stub $stubs {
            if {abs([lindex $stub 1] - $x) < 0.6} {set free 0; break}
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

proc guard_ring {tap contact x1 y1 x2 y2 channel_y rail_y} {
    rect $tap [expr {$x1 - 0.2}] [expr {$channel_y - 0.2}] [expr {$x2 + 0.2}] [expr {$channel_y + 0.2}]
    rect $tap [expr {$x1 - 0.2}] [expr {$rail_y - 0.2}] [expr {$x2 + 0.2}] [expr {$rail_y + 0.2}]
    rect $contact $x1 [expr {$rail_y - 0.08}] $x2 [expr {$rail_y + 0.08}]
    foreach x [list $x1 $x2] {
        rect $tap [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.3}] [expr {$x + 0.08}] [expr {$y2 - 0.3}]
        rect m1 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 - 0.25}]
    }
    return [ring_contacts $contact $channel_y [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]]
}

proc lna_ota {} {
    global stubs
    set stubs {}
    file delete -force lna_ota.mag lna_ota.gds
    load lna_ota
    box values 0 0 0 0

    # TRACKS
    # Nets of the NMOS row lowest, of the PMOS row highest, shared ones between. The pair gates
    # take the lowest tracks, each between grounded tracks so that both see the same neighbours,
    # and the outputs sit mid-channel.
    set names {gnp gnm tail_n ib stack bias_cascode bias_top fold_p fold_m boost_p boost_m outp outn
        bias_p load_p load_m cmc tail_p}
    set shield_ys {11.9 13.5 15.1}
    set track {gnp 12.7 gnm 14.3}
    set k 5
    foreach net [lrange $names 2 end] {
        dict set track $net [expr {11.9 + 0.8 * $k}]
        incr k
    }
    set y_vss -0.8
    set yp 26.7
    set y_vdd [expr {$yp + 12.0}]

    # NMOS ROW
    set tail {4 2 tail_n ib vss}
    set nmos [list 4 2 vss - vss {*}[lrepeat 8 {*}$tail] 2 2 bias_p ib vss 2 2 ib ib vss \
        2 2 bias_top ib vss {*}[lrepeat 9 {*}$tail] 4 2 vss - vss \
        1 2 bias_cascode bias_cascode stack 1 1 stack stack vss]
    set pair_p {10 1 fold_p gnp tail_n}
    set pair_m {10 1 fold_m gnm tail_n}
    lappend nmos 10 1 vss - vss {*}$pair_p {*}$pair_m {*}$pair_m {*}$pair_p {*}$pair_p {*}$pair_m \
        {*}$pair_m {*}$pair_p 10 1 vss - vss
    set cascode_p {5 2 outp boost_p fold_p}
    set cascode_m {5 2 outn boost_m fold_m}
    lappend nmos 5 2 vss - vss {*}$cascode_p {*}$cascode_m {*}$cascode_m {*}$cascode_p 5 2 vss - vss \
        1 2 boost_p fold_p vss 1 2 boost_m fold_m vss
    set x_n [ota_row n 0.0 0 $nmos $track $y_vss]

    # PMOS ROW
    set tail {8 2 tail_p bias_p vdd}
    set load_p {8 2 load_p bias_p vdd}
    set load_m {8 2 load_m bias_p vdd}
    set trim_p {4 2 load_p cmc vdd}
    set trim_m {4 2 load_m cmc vdd}
    set pmos [list 8 2 vdd - vdd {*}[lrepeat 3 {*}$tail] 4 2 bias_p bias_p vdd 2 2 bias_cascode bias_p vdd \
        {*}[lrepeat 4 {*}$tail] 8 2 vdd - vdd 4 2 boost_p bias_p vdd 4 2 boost_m bias_p vdd 4 2 vdd - vdd \
        {*}$load_p {*}$load_m {*}$load_m {*}$load_p {*}$trim_p {*}$trim_m {*}$trim_m {*}$trim_p \
        {*}$trim_p {*}$trim_m 4 2 vdd - vdd 0.5 3 bias_top bias_top vdd \
        10 1 vdd - vdd 10 1 outp bias_top load_p 10 1 outn bias_top load_m 10 1 vdd - vdd]
    # The PMOS row is shifted until no stub of it meets a stub of the NMOS row
    set x0 0.875
    set x_pair $x0
    foreach {w l drain gate source} $pmos {set x_pair [expr {$x_pair + $l + 1.68}]}
    set input_p {10 0.35 fold_p sump tail_p}
    set input_m {10 0.35 fold_m summ tail_p}
    lappend pmos 10 0.35 vdd - vdd {*}$input_p {*}$input_m {*}$input_m {*}$input_p 10 0.35 vdd - vdd
    set x_p [ota_row p $x0 $yp $pmos $track $y_vdd {sump summ}]

    # Pair gates from the top: the inner fingers (summ) join on Metal2, the outer ones (sump) on
    # Metal3 above them
    set y_gate [expr {$yp + 10.45}]
    set x_gates {}
    foreach finger {1 2 3 4} {
        lappend x_gates [expr {$x_pair + $finger * 2.03 + 0.515}]
    }
    set y_in [expr {$y_vdd + 1.2}]
    foreach x $x_gates {
        square v1 $x $y_gate 0.1
        rect m2 [expr {$x - 0.15}] [expr {$y_gate - 0.2}] [expr {$x + 0.15}] [expr {$y_in + 0.25}]
    }
    lassign $x_gates x1 x2 x3 x4
    pin summ m2 [expr {$x2 - 0.15}] [expr {$y_in - 0.15}] [expr {$x3 + 0.15}] [expr {$y_in + 0.15}]
    foreach x [list $x1 $x4] {
        square v2 $x $y_in 0.1
        square m3 $x $y_in 0.2
    }
    rect m3 [expr {$x1 - 0.15}] [expr {$y_in - 0.15}] [expr {$x4 + 0.15}] [expr {$y_in + 0.15}]
    pin sump m3 [expr {$x1 - 0.15}] [expr {$y_in + 0.15}] [expr {$x1 + 0.15}] [expr {$y_in + 1.0}]

    check_stubs

    # TRACKS
    foreach net $names {
        set xs {}
        foreach stub $stubs {
            if {[lindex $stub 4] eq $net} {lappend xs [lindex $stub 1]}
        }
        set xs [lsort -real $xs]
        set y [dict get $track $net]
        set x1 [expr {[lindex $xs 0] - 0.2}]
        set x2 [expr {[lindex $xs end] + 0.2}]
        if {$net eq "ib"} {set x1 -3.0}
        if {$net in {outp outn cmc}} {set x2 [expr {max($x_n, $x_p) + 2.0}]}
        rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        if {$net in {gnp gnm ib}} {pin $net m2 $x1 [expr {$y - 0.15}] [expr {$x1 + 1.0}] [expr {$y + 0.15}]}
        if {$net eq "gnp"} {set x_shield [list [expr {$x1 - 1.0}] [expr {$x2 + 1.0}]]}
        if {$net in {outp outn cmc}} {pin $net m2 [expr {$x2 - 1.0}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]}
    }

    # RAILS AND GUARD RINGS
    set x_right [expr {max($x_n, $x_p)}]
    set contacts [guard_ring psd psc -1.0 $y_vss $x_n 11.2 11.2 $y_vss]
    lassign $x_shield x1 x2
    foreach y $shield_ys {
        rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
    foreach x $contacts {
        if {$x < $x1 || $x > $x2} continue
        wire $x 11.2 [expr {[lindex $shield_ys end] + 0.15}]
        foreach y $shield_ys {
            square m1 $x $y 0.15
            square v1 $x $y 0.1
        }
    }
    rect nwell -1.8 [expr {$yp - 1.7}] [expr {$x_p + 0.8}] [expr {$y_vdd + 0.7}]
    guard_ring nsd nsc -1.0 [expr {$yp - 1.1}] $x_p $y_vdd [expr {$yp - 1.1}] $y_vdd
    pin vss m1 -1.2 [expr {$y_vss - 0.4}] [expr {$x_n + 0.2}] [expr {$y_vss + 0.4}]
    pin vdd m1 -1.2 [expr {$y_vdd - 0.4}] [expr {$x_p + 0.2}] [expr {$y_vdd + 0.4}]

    save lna_ota
    gds write lna_ota.gds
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

    # Switch node up to its bus
    set y_node [expr {$yt + 0.8}]
    foreach x [list $xs $xp] {
        set x [expr {$x + 0.15}]
        rect m2 [expr {$x - 0.15}] [expr {$yt - 0.45}] [expr {$x + 0.15}] [expr {$y_node + 0.25}]
        square v2 $x $y_node 0.1
    }
    rect m3 [expr {$xs - 0.1}] [expr {$y_node - 0.25}] [expr {$xp + 0.4}] [expr {$y_node + 0.25}]
    set x [expr {$xs + 2.15}]
    square v2 $x $y_node 0.1
    rect m2 [expr {$x - 0.15}] [expr {$y_node - 0.25}] [expr {$x + 0.15}] [expr {$y_bus + 0.25}]
    square v2 $x $y_bus 0.1

    # Sum and park down to their lines
    foreach x [list $xs $xp] y [list $y_sum $y_park] {
        set x [expr {$x + 0.66}]
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.25}] [expr {$x + 0.1}] [expr {$yb + 0.5}]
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
