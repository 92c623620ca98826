# CENTAM core: cam_cell and replica cells painted under SG13G2 logic rules, then the 17 x 16 array
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cam_core.tcl

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

# start from empty cells: load would otherwise read an earlier build and paint over it
foreach old {cam_cell replica_hit replica_miss cam_core} {
    file delete -force $old.mag
}

set pitch_x 4.2
set pitch_y 3.6
set rows 16
set columns 16

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc label_on {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}

# via stacks, centred on (x, y)
proc via1 {x y {m1 v}} {
    set h 0.1
    rect v1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$m1 eq "v"} {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    }
}

proc via2 {x y} {
    rect v2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect v3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via4 {x y} {
    rect v4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Both cells share one floor plan: compare strip at the bottom, access and pull-down
# strip in the middle, pull-ups in the N-well on top. The qb and q gates are two poly
# columns running through all three strips. Columns are vertical on Metal2 (sl, bl,
# blb, slb). Rows are horizontal: vss, wl and vdd on Metal3, ml alone on Metal5.
proc draw_common {kind} {
    # compare strip: vss | sl | mid1 | qb | ml | q | mid2 | slb | vss
    rect ndiff 1.07 0.50 3.13 1.00
    rect ndc 1.14 0.67 1.30 0.83
    rect ndc 2.02 0.67 2.18 0.83
    rect ndc 2.90 0.67 3.06 0.83

    # storage strip: bl | wl | q | qb | vss | q | qb | wl | blb
    rect ndiff 0.76 1.55 3.44 1.85
    foreach x {0.83 1.45 2.02 2.59 3.21} {
        rect ndc $x 1.62 [expr {$x + 0.16}] 1.78
    }

    # pull-ups: 0.15 um under the gates, widened at the contacts
    rect nwell 0.00 2.17 4.20 3.60
    rect pdiff 1.35 2.50 2.85 2.65
    foreach x {1.35 1.95 2.55} {
        rect pdiff $x 2.50 [expr {$x + 0.30}] 2.80
        rect pdc [expr {$x + 0.07}] 2.57 [expr {$x + 0.23}] 2.73
    }

    # well and substrate ties
    rect nsd 2.05 3.05 2.47 3.35
    rect nsc 2.12 3.12 2.28 3.28
    rect psd 0.30 0.55 0.86 0.95
    rect psc 0.62 0.67 0.78 0.83

    # search gates, contacted below the compare strip
    rect poly 1.41 0.38 1.54 1.18
    rect poly 1.24 0.08 1.54 0.38
    rect pc 1.31 0.15 1.47 0.31
    rect poly 2.66 0.38 2.79 1.18
    rect poly 2.66 0.08 2.96 0.38
    rect pc 2.73 0.15 2.89 0.31

    # word-line gates, contacted above the storage strip
    rect poly 1.10 1.37 1.23 2.28
    rect poly 0.96 1.98 1.26 2.28
    rect pc 1.03 2.05 1.19 2.21
    rect poly 2.97 1.37 3.10 2.28
    rect poly 2.91 1.98 3.21 2.28
    rect pc 2.98 2.05 3.14 2.21

    # sl and slb to their columns
    rect m1 0.115 0.15 1.52 0.31
    via1 0.22 0.23
    rect m1 2.68 0.15 4.085 0.31
    via1 3.98 0.23

    # bl and blb to their columns
    rect m1 0.535 1.62 1.04 1.78
    via1 0.64 1.70 h
    rect m1 3.16 1.62 3.665 1.78
    via1 3.56 1.70 h

    # word-line gates up to Metal3
    foreach x {1.115 3.065} {
        rect m1 [expr {$x - 0.105}] 1.99 [expr {$x + 0.105}] 2.45
        via1 $x 2.135
        rect m2 [expr {$x - 0.145}] 1.88 [expr {$x + 0.145}] 2.40
        via2 $x 2.135
    }

    # compare sources and the substrate tie to vss
    rect m1 0.57 0.67 1.325 0.83
    foreach x {1.22 2.98} {
        via1 $x 0.75
        rect m1 [expr {$x - 0.145}] 0.55 [expr {$x + 0.145}] 0.95
        rect m2 [expr {$x - 0.145}] 0.50 [expr {$x + 0.145}] 1.00
        via2 $x 0.75
    }

    # storage vss, dropped on Metal2 to the vss rail
    rect m1 1.955 1.55 2.245 1.87
    via1 2.10 1.705 h
    if {$kind eq "replica"} {
        # the replica's word-line rail is tied to vss here
        rect m2 1.995 0.605 2.205 2.28
        via2 2.10 2.135
    } else {
        rect m2 1.995 0.605 2.205 1.85
    }
    via2 2.10 0.75

    # matchline drain up to the ml rail
    rect m1 1.995 0.015 2.205 0.88
    via1 2.10 0.12 h
    rect m2 1.85 0.015 2.35 0.305
    via2 2.10 0.12
    rect m3 1.85 0.015 2.35 0.305
    via3 2.10 0.12
    rect m4 1.85 0.015 2.35 0.305
    via4 2.10 0.12

    # vdd: pull-up sources and the N-well tie, on a rail kept low in the cell
    rect m1 1.995 2.52 2.205 3.33
    rect m1 2.07 3.07 2.33 3.33
    via1 2.10 2.97
    rect m2 1.955 2.505 2.245 3.115
    via2 2.10 2.65

    # storage nodes: q on the left, qb on the right
    rect m1 1.42 1.57 1.61 2.73
    rect m1 1.37 2.57 1.63 2.73
    rect m1 2.59 1.57 2.78 2.78

    # columns on Metal2
    foreach {name x} {sl 0.115 bl 0.535 blb 3.455 slb 3.875} {
        rect m2 $x 0.0 [expr {$x + 0.21}] 3.6
        label_on $name m2 $x 1.0 [expr {$x + 0.21}] 1.2
    }

    # rows on Metal3
    rect m3 0.0 0.60 4.2 0.90
    rect m3 0.0 1.985 4.2 2.285
    rect m3 0.0 2.50 4.2 2.80
    label_on vss m3 0.2 0.60 0.4 0.90
    label_on vdd m3 0.2 2.50 0.4 2.80
    label_on q m1 1.42 1.90 1.61 2.0
    label_on qb m1 2.59 1.90 2.78 2.0
}

proc draw_cell {name {kind cell}} {
    load $name -silent
    draw_common $kind

    # qb and q gate columns through all three strips
    rect poly 1.72 0.32 1.85 2.83
    rect poly 2.35 0.32 2.48 2.83

    # qb to the qb gate, below the storage strip
    rect poly 1.72 1.10 2.02 1.40
    rect pc 1.79 1.17 1.95 1.33
    rect m1 1.74 1.17 2.78 1.33
    rect m1 2.59 1.17 2.78 1.57

    # q to the q gate, above the storage strip
    rect poly 2.05 1.98 2.42 2.28
    rect pc 2.12 2.05 2.28 2.21
    rect m1 1.42 2.05 2.33 2.21

    # ml runs on Metal5, away from the Metal3 rails. On Metal3 between vss and the
    # next row's vdd it carried 15 to 20 fF of wiring, which slowed a one-bit miss.
    rect m5 0.0 0.015 4.2 0.225
    label_on ml m5 0.2 0.015 0.4 0.225
    label_on wl m3 0.2 1.985 0.4 2.285
    save $name

}

# A replica cell has its storage gates tied (qb side to vdd, q side to vss), its word
# line tied to vss and both compare data gates on one poly net, dg. Its ml rail stops
# short of both cell edges, and the core bridges it to the next cell.
proc draw_replica {name dg} {
    load $name -silent
    draw_common replica

    # data gates joined below the compare strip
    rect poly 1.72 0.19 2.48 0.32
    if {$dg eq "vss"} {
        rect poly 1.72 0.19 1.85 1.18
        rect poly 1.72 1.37 1.85 2.83
        rect poly 2.35 0.19 2.48 2.83
    } else {
        rect poly 1.72 0.19 1.85 2.83
        rect poly 2.35 0.19 2.48 1.18
        rect poly 2.35 1.37 2.48 2.83
    }

    # qb-side gates to vdd, above the pull-ups
    rect poly 1.72 2.83 1.85 3.17
    rect poly 1.62 2.87 1.92 3.17
    rect pc 1.69 2.94 1.85 3.10
    rect m1 1.64 2.94 2.205 3.10

    # q-side gates to vss, above the storage strip
    rect poly 2.05 1.98 2.42 2.28
    rect pc 2.12 2.05 2.28 2.21
    rect m1 2.12 1.60 2.28 2.26

    rect m5 0.15 0.015 4.05 0.225
    label_on rml m5 0.3 0.015 0.5 0.225
    save $name

}

draw_cell cam_cell
draw_replica replica_hit vss
draw_replica replica_miss vdd

# core
load cam_core -silent
box 0 0 0 0

proc place {cell id x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $id
}

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set index [expr {$row * $columns + $column}]
        set cell cam_cell
        place $cell xcell_$index [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]
    }
}

# replica row as row 16: always-miss bit in column 15, far from the latches at x = 0
set top [expr {$rows * $pitch_y}]
for {set column 0} {$column < $columns} {incr column} {
    if {$column == 15} {
        set cell replica_miss
        set id xmiss
    } elseif {$column >= 8} {
        set cell replica_hit
        set id xload_$column
    } else {
        set cell replica_hit
        set id xpad_$column
    }
    place $cell $id [expr {$column * $pitch_x}] $top
}

# rml bridges over columns 8 to 15; the rail over columns 0 to 7 is bridged too and tied to vdd
for {set column 0} {$column < $columns - 1} {incr column} {
    if {$column == 7} continue
    set x [expr {($column + 1) * $pitch_x}]
    rect m5 [expr {$x - 0.6}] [expr {$top + 0.015}] [expr {$x + 0.6}] [expr {$top + 0.225}]
}
rect m5 0.45 [expr {$top + 0.015}] 0.75 [expr {$top + 2.80}]
rect m4 0.30 [expr {$top + 2.50}] 0.90 [expr {$top + 2.80}]
via4 0.60 [expr {$top + 2.65}]
via3 0.60 [expr {$top + 2.65}]

# supply straps on Metal4 beyond column 15
set right [expr {$columns * $pitch_x}]
set height [expr {($rows + 1) * $pitch_y}]
set vss_x [expr {$right + 0.5}]
set vdd_x [expr {$right + 1.3}]
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect m3 [expr {$right - 0.3}] [expr {$y + 0.60}] [expr {$vss_x + 0.35}] [expr {$y + 0.90}]
    rect v3 [expr {$vss_x + 0.05}] [expr {$y + 0.65}] [expr {$vss_x + 0.25}] [expr {$y + 0.85}]
    rect m3 [expr {$right - 0.3}] [expr {$y + 2.50}] [expr {$vdd_x + 0.35}] [expr {$y + 2.80}]
    rect v3 [expr {$vdd_x + 0.05}] [expr {$y + 2.55}] [expr {$vdd_x + 0.25}] [expr {$y + 2.75}]
}
rect m4 $vss_x 0 [expr {$vss_x + 0.3}] $height
rect m4 $vdd_x 0 [expr {$vdd_x + 0.3}] $height

# ports: rows at the left edge, columns at the bottom edge
proc port_on {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label_on $name $layer $x0 $y0 $x1 $y1
    port make
}

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    port_on ml\[$row\] m5 0.0 [expr {$y + 0.015}] 0.6 [expr {$y + 0.225}]
    port_on wl\[$row\] m3 0.0 [expr {$y + 1.985}] 0.6 [expr {$y + 2.285}]
}
port_on rml m5 [expr {8 * $pitch_x + 0.15}] [expr {$top + 0.015}] [expr {8 * $pitch_x + 0.75}] [expr {$top + 0.225}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    foreach {name offset} {sl 0.115 bl 0.535 blb 3.455 slb 3.875} {
        port_on $name\[$column\] m2 [expr {$x + $offset}] 0.0 [expr {$x + $offset + 0.21}] 0.7
    }
}
port_on vss m4 $vss_x 0.0 [expr {$vss_x + 0.3}] 0.3
port_on vdd m4 $vdd_x 0.0 [expr {$vdd_x + 0.3}] 0.3

save cam_core
gds write cam_core.gds
quit -noprompt
