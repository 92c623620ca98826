# CENTAM array: the drawn core with its sense column, replica timing block and driver row, placed by abutment
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cam_array.tcl

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
cd $out
file delete -force cam_array.mag

set rows 16
set columns 16
set pitch_x 4.2
set pitch_y 3.6
set top [expr {($rows + 1) * $pitch_y}]

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc port_on {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# the parts are drawn in the core's coordinates (the replica block's from the core's top edge), so
# each goes in by its origin
proc place {cell id x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $id
}

load cam_array -silent
place cam_core xcore 0 0
place sense_column xcol 0 0
place replica_timing xrep 0 $top
place driver_row xdrv 0 0

# rml: the block's Metal5 port straight down over the replica row to the core's rail
rect m5 33.75 [expr {$top - 3.585}] 34.35 $top

# se and pre_b from the block's left end to the sense column's top: up on Metal4, across on Metal5
foreach {net column_x block_y} {se -32.87 4.65 pre_b -13.55 3.60} {
    set y0 [expr {$top + $block_y}]
    set y1 [expr {$y0 + 0.3}]
    rect m4 $column_x $top [expr {$column_x + 0.3}] $y1
    rect m5 $column_x $y0 -2.5 $y1
    via v4 [expr {$column_x + 0.15}] [expr {$y0 + 0.15}]
    via v4 -2.8 [expr {$y0 + 0.15}]
}

# sen from the sense column's strap down to the driver row's rail
rect m4 -3.89 -19.19 -3.59 -3.6

# ports of the array, on the parts' own port shapes
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    port_on wl\[$row\] m3 -45.28 [expr {$y + 1.985}] -44.68 [expr {$y + 2.285}]
    port_on match\[$row\] m3 -45.28 [expr {$y + 1.155}] -44.68 [expr {$y + 1.355}]
}
foreach {net x} {clr -37.07 frst -36.23 sen -3.89 pre_b -13.55} {
    port_on $net m4 $x [expr {$top - 0.5}] [expr {$x + 0.3}] $top
}
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    port_on din\[$column\] m3 [expr {$x + 0.96}] -123.22 [expr {$x + 1.16}] -122.72
    port_on mask\[$column\] m3 [expr {$x + 1.375}] -123.22 [expr {$x + 1.575}] -122.72
}
foreach {net y0 y1} {ck -121.27 -120.97 wen -36.99 -36.69} {
    port_on $net m4 -4.2 $y0 -3.6 $y1
}
foreach {net y0 y1} {trim\[0\] 0.90 1.20 trim\[1\] 1.45 1.75 trim\[2\] 2.00 2.30 trim\[3\] 4.12 4.42 se_en 2.98 3.28} {
    port_on $net m4 -3.1 [expr {$top + $y0}] -2.5 [expr {$top + $y1}]
}

# supplies: labelled on each part and joined by the macro's grid
foreach {net layer x0 y0 x1 y1} [list \
        vss m4 67.7 0.0 68.0 0.3 vdd m4 68.5 0.0 68.8 0.3 \
        vss m4 -42.95 [expr {$top - 0.5}] -42.65 $top vddp m4 -23.21 [expr {$top - 0.5}] -22.91 $top \
        vdd m4 -8.51 [expr {$top - 0.5}] -8.21 $top \
        vss m1 -3.1 [expr {$top + 0.50}] -2.5 [expr {$top + 0.90}] vddp m1 -3.1 [expr {$top + 5.25}] -2.5 [expr {$top + 5.65}] \
        vss m4 -4.2 -122.47 -3.6 -122.17 vddp m4 -4.2 -121.87 -3.6 -121.57] {
    port_on $net $layer $x0 $y0 $x1 $y1
}

save cam_array
gds write cam_array.gds
quit -noprompt
