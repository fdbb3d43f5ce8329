# Run as: LAYOUT_OUT=<folder> magic -dnull -noconsole -rcfile <kit magicrc> layout/core.tcl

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
# Pitch leaves room for a grounded TopMetal1 mesh and TopMetal2 strips between all units, so the
# summing-node plates and straps see only ground or their own net.
set pitch_x 9.0
set pitch_y 8.7
set columns 29
set rows 5
set tab_via {in -3.2 out -4.0 vss -4.8}

proc cx {c} {global pitch_x; expr {$c * $pitch_x}}
proc cy {j} {global pitch_y; expr {$j * $pitch_y}}

# One unit: top plate on TopMetal1, bottom plate on Metal5 with a tab below that carries a Via4
# onto the row line of its bottom net (Via4 must keep 0.81 um from the MIM).
proc unit {c j bottom {strap 1}} {
    global tab_via
    set x [cx $c]
    set y [cy $j]
    rect m5 [expr {$x - 2.65}] [expr {$y - 5.25}] [expr {$x + 2.65}] [expr {$y + 2.65}]
    square mimcap $x $y 2.05
    square mimcc $x $y 1.85
    square m6 $x $y 1.85
    if {$strap} {square v6 $x $y 0.95}
    set ytab [expr {$y + [dict get $tab_via $bottom]}]
    square m4 $x $ytab 0.25
    square v4 $x $ytab 0.2
}

# Dummies have both plates on vss: the top plate joins the mesh, the bottom plate the vss row line
proc dummy {c j} {
    unit $c $j vss 0
    rect m6 [expr {[cx $c] - 4.5}] [expr {[cy $j] - 1.85}] [expr {[cx $c] + 4.5}] [expr {[cy $j] + 1.85}]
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
    global columns rows tab_via
    file delete -force fbarray.mag fbarray.gds
    load fbarray
    box values 0 0 0 0

    # COLUMN PATTERNS
    # Rows top to bottom. i is C_in (sum over in), f a fixed C_f unit (sum over out), a digit a unit
    # of that bit (its switch node over out), d a dummy. Bit columns come in mirror pairs with
    # patterns symmetric about the middle row, so every group has its centroid on the centre cell.
    # The pairs nest, bit 3 outermost, so that no strap passes over another bit's bus.
    set bit_columns {1 33333 27 33333 3 d333d 25 d333d 6 22d22 22 22d22 9 1ddd1 19 1ddd1 12 dd0dd 16 dd0dd}
    set fixed_columns {14 fiiif 4 iifii 24 iifii 10 ifiii 18 iiifi}
    set last [expr {$columns - 1}]
    set sum_columns {}
    for {set c 0} {$c < $columns} {incr c} {
        if {[dict exists $bit_columns $c]} {
            set pattern($c) [dict get $bit_columns $c]
        } elseif {[dict exists $fixed_columns $c]} {
            set pattern($c) [dict get $fixed_columns $c]
            lappend sum_columns $c
        } else {
            set pattern($c) iiiii
            lappend sum_columns $c
        }
    }

    # UNITS
    for {set c 0} {$c < $columns} {incr c} {
        for {set j 0} {$j < $rows} {incr j} {
            set kind [string index $pattern($c) [expr {$rows - 1 - $j}]]
            switch $kind {
                i {unit $c $j in}
                f {unit $c $j out}
                d {dummy $c $j}
                default {unit $c $j out}
            }
        }
    }

    # DUMMY RING
    set x_left [expr {[cx -1] - 2.65}]
    set x_right [expr {[cx $columns] + 2.65}]
    for {set c -1} {$c <= $columns} {incr c} {
        dummy $c -1
        dummy $c $rows
    }
    for {set j 0} {$j < $rows} {incr j} {
        dummy -1 $j
        dummy $columns $j
    }
    foreach j [list -1 $rows] {
        rect m5 $x_left [expr {[cy $j] - 5.25}] $x_right [expr {[cy $j] + 2.65}]
    }
    foreach c [list -1 $columns] {
        rect m5 [expr {[cx $c] - 2.65}] [expr {[cy -1] - 5.25}] [expr {[cx $c] + 2.65}] [expr {[cy $rows] + 2.65}]
    }

    # GROUND MESH
    # TopMetal1 lines between all units, tied down to the Metal5 ring through TopVia1 and up to the
    # TopMetal2 strips between the columns.
    set mesh_bottom [expr {[cy -1] - 1.85}]
    set mesh_top [expr {[cy $rows] + 1.85}]
    for {set c -1} {$c < $columns} {incr c} {
        set x [expr {[cx $c] + 4.5}]
        rect m6 [expr {$x - 0.95}] $mesh_bottom [expr {$x + 0.95}] $mesh_top
        foreach j [list -1 $rows] {
            square v5 $x [cy $j] 0.31
            square v6 $x [cy $j] 0.95
        }
    }
    for {set j -1} {$j < $rows} {incr j} {
        set y [expr {[cy $j] + 4.35}]
        rect m6 [expr {[cx -1] - 4.5}] [expr {$y - 0.82}] [expr {[cx $columns] + 4.5}] [expr {$y + 0.82}]
    }

    # ROW LINES
    # Three Metal4 lines under the tabs of each row: in, out and vss. in and out leave on the right.
    set x_in [expr {[cx $columns] + 5.0}]
    set x_out [expr {[cx $columns] + 7.0}]
    for {set j 0} {$j < $rows} {incr j} {
        set y [expr {[cy $j] + [dict get $tab_via in]}]
        rect m4 [expr {[cx 0] - 0.5}] [expr {$y - 0.25}] [expr {$x_in + 0.3}] [expr {$y + 0.25}]
        via 3 $x_in $y
        set y [expr {[cy $j] + [dict get $tab_via out]}]
        rect m4 [expr {[cx 0] - 0.5}] [expr {$y - 0.25}] [expr {$x_out + 0.3}] [expr {$y + 0.25}]
        via 3 $x_out $y
        set y [expr {[cy $j] + [dict get $tab_via vss]}]
        rect m4 [expr {[cx -1] - 0.5}] [expr {$y - 0.25}] [expr {[cx $columns] + 0.5}] [expr {$y + 0.25}]
    }
    set y_low [expr {[cy 0] + [dict get $tab_via out] - 0.3}]
    set y_high [expr {[cy [expr {$rows - 1}]] + [dict get $tab_via in] + 0.3}]
    pin in m3 [expr {$x_in - 0.3}] $y_low [expr {$x_in + 0.3}] $y_high
    pin out m3 [expr {$x_out - 0.3}] $y_low [expr {$x_out + 0.3}] $y_high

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
            rect m7 [expr {$x - 1.2}] [expr {[cy 0] - 1.2}] [expr {$x + 1.2}] $strap_top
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

    # TopMetal2 ground strips between all columns, from the bus area up to the top ring row
    for {set c -1} {$c < $columns} {incr c} {
        set x [expr {[cx $c] + 4.5}]
        rect m7 [expr {$x - 1.0}] -31.0 [expr {$x + 1.0}] [expr {[cy $rows] + 1.0}]
    }

    # SUMMING NODE
    # The sum straps meet in a TopMetal2 bar above the array, which runs down the left side to the
    # switches. Nothing but ground lies beside it.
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
    set y_corner [expr {[cy -1] + [dict get $tab_via vss]}]
    set x_corner [cx -1]
    rect m4 [expr {$x_corner - 0.25}] [expr {$y_corner - 0.25}] [expr {$x_ground + 0.25}] [expr {$y_corner + 0.25}]
    via 3 $x_ground $y_corner
    via 2 $x_ground $y_corner
    rect m2 [expr {$x_ground - 0.25}] [expr {$y0 - 0.9}] [expr {$x_ground + 0.25}] $y_corner
    via 1 $x_ground [expr {$y0 - 0.7}]

    save fbarray
    gds write fbarray.gds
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
quit -noprompt
