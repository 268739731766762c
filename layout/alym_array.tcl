drc off
# Coordinates lie on the 5 nm grid, finer than the lambda that Magic snaps to by default.
snap internal

set output build/layout/alym_array.gds

# geometry in um, each cell with its VSS rail at y = 0
set cell_width 5.43
set replica_fingers 8
set replica_width [expr {4.0 + 1.14 * $replica_fingers}]
set cell_height 2.97
set tie_height 0.6
set rows 18
set columns 16
set tie_below_row {0 10}
set edge 1.8

# DRAWING HELPERS

proc um {value} {
    return [format %.3fum $value]
}

proc rect {type x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

# A row of transistors with horizontal diffusion, 0.15 wide under the gates and 0.30 around
# each contact. Contacts sit 0.14 from the gates, not 0.11, so that the wide part stays
# 0.07 from the gate end caps (Gat.d).
proc diffusion {diff contact y x1 x2 cuts} {
    rect $diff $x1 [expr {$y - 0.075}] $x2 [expr {$y + 0.075}]
    foreach x $cuts {
        rect $diff [expr {$x - 0.07}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}]
    }
    foreach x $cuts {
        rect $contact $x [expr {$y - 0.08}] [expr {$x + 0.16}] [expr {$y + 0.08}]
    }
}

proc poly_contact {x y} {
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Magic draws a 0.19 um cut in a 0.20 um via area.
proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# CELLS

# centres of the replica's read drains, one for each group of four fingers
proc replica_drains {} {
    global replica_fingers
    set drains {}
    for {set k 2} {$k < 2 * $replica_fingers} {incr k 4} { lappend drains [expr {3.665 + 0.57 * $k + 0.08}] }
    return $drains
}

proc draw_cell {name kind} {
    global cell_width replica_width replica_fingers cell_height
    set width [expr {$kind eq "replica" ? $replica_width : $cell_width}]
    set height $cell_height
    cellname create $name
    load $name

    # wells and diffusion
    rect nwell 0 1.77 $width $height
    diffusion pdiff pdc 2.23 0.105 3.385 {0.175 1.665 3.155}
    rect nsd 0.105 2.65 [expr {$width - 0.105}] $height
    for {set x 0.25} {$x + 0.335 <= $width} {set x [expr {$x + 0.5}]} {
        rect nsc $x 2.72 [expr {$x + 0.16}] 2.88
    }
    diffusion ndiff ndc 1.06 0.105 1.545 {0.175 0.745 1.315}
    diffusion ndiff ndc 1.06 1.945 3.385 {2.015 2.585 3.155}

    # read stack on its own diffusion, its source on RVSS
    if {$kind eq "replica"} {
        set cuts {}
        for {set k 0} {$k <= 2 * $replica_fingers} {incr k} { lappend cuts [expr {3.665 + 0.57 * $k}] }
        diffusion ndiff ndc 1.06 3.595 [expr {$replica_width - 0.105}] $cuts
    } else {
        diffusion ndiff ndc 1.06 3.595 5.325 {3.665 5.095}
    }

    # latch gates: PU1 and PD1 on one poly, PU2 and PD2 on the other
    rect poly 0.475 1.975 1.475 2.485
    rect poly 2.015 1.975 3.015 2.485
    rect poly 0.475 0.805 0.605 1.975
    rect poly 2.885 0.805 3.015 1.975
    rect poly 1.175 1.68 1.475 1.98
    rect poly 1.97 1.63 2.145 1.975
    rect poly 1.8 1.33 2.1 1.63
    poly_contact 1.95 1.48
    if {$kind eq "fixed1"} {
        # PU1 and PD1 gates down to the VSS tap
        rect poly 0.105 0.45 0.605 0.805
        poly_contact 0.255 0.6
    } else {
        poly_contact 1.325 1.83
    }

    # write access gates and their word-line pad
    rect poly 1.045 0.405 1.175 1.315
    rect poly 2.315 0.405 2.445 1.315
    rect poly 1.045 0.405 2.675 0.535
    rect poly 2.375 0.32 2.675 0.62
    poly_contact 2.525 0.47

    # read stack: RD gate up to a pad on QB, RA gate down to the read word-line pad
    rect poly 3.795 1.68 4.095 1.98
    poly_contact 3.945 1.83
    if {$kind eq "replica"} {
        # fingers in groups of four, RD RA RA RD, so that each drain lies between two RA gates
        set gates [expr {2 * $replica_fingers}]
        for {set k 0} {$k < $gates} {incr k} {
            set x [expr {3.965 + 0.57 * $k}]
            if {$k % 4 == 0 || $k % 4 == 3} {
                rect poly $x 0.805 [expr {$x + 0.13}] 1.895
            } else {
                rect poly $x 0.405 [expr {$x + 0.13}] 1.315
            }
        }
        rect poly 3.965 1.765 [expr {3.965 + 0.57 * ($gates - 1) + 0.13}] 1.895
        rect poly 4.535 0.405 [expr {3.965 + 0.57 * ($gates - 2) + 0.13}] 0.535
        rect poly 5.235 0.32 5.61 0.62
        poly_contact 5.46 0.47
    } else {
        rect poly 3.965 0.805 4.095 1.68
        rect poly 4.825 0.32 4.955 1.315
        rect poly 4.825 0.32 5.19 0.62
        poly_contact 5.04 0.47
    }
    if {[string match fixed* $kind]} {
        # RX gate up to VDD, 0.35 long, centred: Gat.b from the RD pad and from RA
        rect poly 4.285 0.655 4.635 2.2
        rect poly 4.31 2.2 4.61 2.5
        poly_contact 4.46 2.35
        rect metal1 4.33 2.22 4.59 $height
    }

    # supply rails and supply taps
    rect metal1 0 0 $width 0.145
    rect metal1 0 2.72 $width $height
    rect metal1 0.175 0 0.335 1.19
    rect metal1 3.155 0 3.315 1.19
    rect metal1 1.665 2.1 1.825 $height

    # storage nodes
    rect metal1 0.175 1.4 0.335 2.36
    rect metal1 0.745 0.93 0.905 1.56
    rect metal1 2.585 0.93 2.745 1.91
    rect metal1 3.155 1.75 3.315 2.36
    switch $kind {
        data {
            rect metal1 0.175 1.4 2.08 1.56
            rect metal1 1.195 1.75 4.075 1.91
        }
        fixed1 {
            # PU2 and PD2 gates to VDD
            rect metal1 0.175 1.4 0.905 1.56
            rect metal1 2.585 1.75 4.075 1.91
            rect metal1 1.665 1.4 2.08 1.56
            rect metal1 1.665 1.4 1.825 $height
        }
        default {
            # PU2 and PD2 gates to VSS, PU1 and PD1 gates to VDD
            rect metal1 0.175 1.4 0.905 1.56
            rect metal1 2.585 1.75 4.075 1.91
            rect metal1 1.665 1.4 2.08 1.56
            rect metal1 1.665 0 1.825 1.56
            rect metal1 1.195 1.75 1.825 1.91
            rect metal1 1.665 1.75 1.825 $height
        }
    }

    # bitline and word-line landings
    rect metal1 1.165 0.915 1.485 1.205
    via via1 1.375 1.06
    rect metal1 2.005 0.915 2.325 1.205
    via via1 2.115 1.06
    rect metal1 2.365 0.325 2.685 0.615
    via via1 2.525 0.47
    rect metal2 2.425 0.295 2.725 0.795
    via via2 2.525 0.47
    if {$kind eq "replica"} {
        # N1 strap over the read fingers
        for {set k 1} {$k < 2 * $replica_fingers} {incr k 2} {
            set x [expr {3.665 + 0.57 * $k}]
            rect metal1 $x 0.93 [expr {$x + 0.16}] 1.56
        }
        rect metal1 4.235 1.4 [expr {3.665 + 0.57 * (2 * $replica_fingers - 1) + 0.16}] 1.56
        foreach x [replica_drains] {
            rect metal1 [expr {$x - 0.16}] 0.915 [expr {$x + 0.16}] 1.205
            via via1 $x 1.06
        }
        # every read drain on one RRBL
        rect metal2 4.785 2.3 [expr {[lindex [replica_drains] end] + 0.1}] 2.5
        # every read source on one RRVSS
        for {set k 0} {$k <= 2 * $replica_fingers} {incr k 4} {
            set x [expr {3.745 + 0.57 * $k}]
            rect metal1 [expr {$x - 0.11}] 0.915 [expr {$x + 0.21}] 1.205
            via via1 $x 1.06
            rect metal2 [expr {$x - 0.1}] 0.91 [expr {$x + 0.1}] 1.9
            via via2 $x 1.7
        }
        rect metal3 3.595 1.6 [expr {$replica_width - 0.105}] 1.8
        rect metal1 5.3 0.325 5.62 0.615
        via via1 5.46 0.47
        rect metal2 5.36 0.325 5.56 1.245
        via via2 5.46 1.1
    } else {
        rect metal1 3.635 0.915 3.955 1.205
        via via1 3.745 1.06
        rect metal1 5.065 0.915 5.385 1.205
        via via1 5.175 1.06
        # kept under 1 um long, clear of M1.e beside the VSS rail
        rect metal1 4.19 0.325 5.12 0.615
        via via1 4.3 0.47
        rect metal2 4.2 0.325 4.4 1.245
        via via2 4.3 1.1
    }
}

# ARRAY

proc row_origin {row} {
    global cell_height tie_height tie_below_row
    set ties 0
    foreach tie $tie_below_row { if {$row >= $tie} { incr ties } }
    return [expr {$row * $cell_height + $ties * $tie_height}]
}

proc column_origin {column} {
    global cell_width
    return [expr {$column * $cell_width}]
}

proc cell_kind {row column} {
    global columns
    if {$column == $columns} { return alym_cell_replica }
    if {$row < 16} { return alym_cell }
    set word [expr {$row == 16 ? 0x5555 : 0xAAAA}]
    return [expr {($word >> $column) & 1 ? "alym_cell_fixed1" : "alym_cell_fixed0"}]
}

# Cell y to array y: odd rows are mirrored so that neighbours share rails and wells.
proc row_y {row y} {
    global cell_height
    set origin [row_origin $row]
    return [expr {$row % 2 ? $origin + $cell_height - $y : $origin + $y}]
}

proc draw_tie_row {y x1 x2} {
    global edge
    rect psd [expr {$x1 + 0.105}] [expr {$y + 0.15}] [expr {$x2 - 0.105}] [expr {$y + 0.45}]
    for {set x [expr {$x1 + 0.25}]} {$x + 0.335 <= $x2} {set x [expr {$x + 0.5}]} {
        rect psc $x [expr {$y + 0.22}] [expr {$x + 0.16}] [expr {$y + 0.38}]
    }
    rect metal1 [expr {$x1 - $edge}] $y [expr {$x2 + $edge}] [expr {$y + 0.6}]
}

proc draw_array {} {
    global rows columns cell_width replica_width cell_height tie_height tie_below_row edge
    foreach kind {data fixed0 fixed1 replica} {
        draw_cell [expr {$kind eq "data" ? "alym_cell" : "alym_cell_$kind"}] $kind
    }
    cellname create alym_array
    load alym_array
    set right [expr {[column_origin $columns] + $replica_width}]
    set top [expr {[row_origin $rows] + $tie_height}]

    # cells
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column <= $columns} {incr column} {
            set x [column_origin $column]
            if {$row % 2} {
                getcell [cell_kind $row $column] v child 0 0 parent $x [expr {[row_origin $row] + $cell_height}]
            } else {
                getcell [cell_kind $row $column] child 0 0 parent $x [row_origin $row]
            }
        }
    }

    # substrate tie rows
    foreach row $tie_below_row { draw_tie_row [expr {[row_origin $row] - $tie_height}] 0 $right }
    draw_tie_row [expr {$top - $tie_height}] 0 $right

    # supply straps at both ends of the word lines, with wells closed past the last cells
    set vss_left [expr {-$edge + 0.1}]
    set vdd_left [expr {$vss_left + 0.74}]
    set vdd_right [expr {$right + $edge - 1.34}]
    set vss_right [expr {$vdd_right + 0.74}]
    foreach x [list $vss_left $vdd_left $vdd_right $vss_right] { rect metal2 $x 0 [expr {$x + 0.5}] $top }
    for {set row 0} {$row < $rows} {incr row 2} {
        set vss [row_y $row 0]
        set vdd [row_y $row $cell_height]
        if {[lsearch $tie_below_row $row] < 0} {
            rect metal1 -$edge [expr {$vss - 0.145}] 0 [expr {$vss + 0.145}]
            rect metal1 $right [expr {$vss - 0.145}] [expr {$right + $edge}] [expr {$vss + 0.145}]
        } else {
            set vss [expr {$vss - 0.3}]
        }
        foreach x [list $vss_left $vss_right] { via via1 [expr {$x + 0.25}] $vss }
        rect metal1 -$edge [expr {$vdd - 0.25}] 0 [expr {$vdd + 0.25}]
        rect metal1 $right [expr {$vdd - 0.25}] [expr {$right + $edge}] [expr {$vdd + 0.25}]
        foreach x [list $vdd_left $vdd_right] { via via1 [expr {$x + 0.25}] $vdd }
        rect nwell -0.4 [expr {$vdd - 1.2}] 0 [expr {$vdd + 1.2}]
        rect nwell $right [expr {$vdd - 1.2}] [expr {$right + 0.4}] [expr {$vdd + 1.2}]
    }
    foreach x [list $vss_left $vss_right] { via via1 [expr {$x + 0.25}] [expr {$top - 0.3}] }

    # word lines, labelled at the end where the drivers sit (left, column 0)
    for {set row 0} {$row < $rows} {incr row} {
        set y [row_y $row 0.47]
        rect metal3 -$edge [expr {$y - 0.1}] $right [expr {$y + 0.1}]
        if {$row < 16} {
            box values [um -$edge] [um [expr {$y - 0.1}]] [um [expr {-$edge + 0.2}]] [um [expr {$y + 0.1}]]
            label WWL$row c metal3
        } else {
            # fixed rows: write word line on VSS
            via via2 [expr {$vss_left + 0.25}] $y
        }
        set y [row_y $row 1.1]
        rect metal3 -$edge [expr {$y - 0.1}] $right [expr {$y + 0.1}]
        box values [um -$edge] [um [expr {$y - 0.1}]] [um [expr {-$edge + 0.2}]] [um [expr {$y + 0.1}]]
        label RWL$row c metal3
    }

    # bitlines, labelled at the bottom where the write drivers and sense stages sit
    for {set column 0} {$column <= $columns} {incr column} {
        set x [column_origin $column]
        if {$column < $columns} {
            set lines [list WBL$column 1.375 WBLB$column 2.115 [expr {$column ? "" : "RVSS"}] 3.745 RBL$column 5.175]
        } else {
            set lines [list "" 1.375 "" 2.115 RRVSS 3.745]
            foreach drain [replica_drains] { lappend lines [expr {[llength $lines] == 6 ? "RRBL" : ""}] $drain }
        }
        foreach {name offset} $lines {
            set center [expr {$x + $offset}]
            rect metal2 [expr {$center - 0.1}] 0 [expr {$center + 0.1}] $top
            if {$name ne ""} {
                box values [um [expr {$center - 0.1}]] 0um [um [expr {$center + 0.1}]] 0.2um
                label $name c metal2
            }
        }
    }

    # read-stack sources of the data columns joined along the bottom edge, by their feet
    set y 0.3
    rect metal3 [expr {[column_origin 0] + 3.595}] [expr {$y - 0.1}] [expr {[column_origin [expr {$columns - 1}]] + 3.895}] [expr {$y + 0.1}]
    for {set column 0} {$column < $columns} {incr column} { via via2 [expr {[column_origin $column] + 3.745}] $y }

    # replica write bitlines held at the levels of its tied nodes
    set x [column_origin $columns]
    via via1 [expr {$x + 1.375}] 0.3
    via via2 [expr {$x + 2.115}] [expr {$top - 0.3}]
    via via2 [expr {$vdd_right + 0.25}] [expr {$top - 0.3}]
    rect metal3 [expr {$x + 1.965}] [expr {$top - 0.4}] [expr {$vdd_right + 0.4}] [expr {$top - 0.2}]

    # supply labels
    box values [um $vss_left] 0um [um [expr {$vss_left + 0.5}]] 0.2um
    label VSS c metal2
    box values [um $vdd_left] 0um [um [expr {$vdd_left + 0.5}]] 0.2um
    label VDD c metal2
}

draw_array
file mkdir [file dirname $output]
gds write $output
puts "wrote $output"
quit -noprompt
