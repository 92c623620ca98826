# CENTAM replica timing block: se_gen and the 15-unit trim bank, drawn above the core's replica row
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/replica_timing.tcl
#
# Coordinates are the core's, shifted down by the core's height (61.2 um): the block's bottom
# edge y = 0 abuts the core's top edge, and x is the core's x. The block reaches 3.1 um left
# over the sense column, clear of that column's ports on its top edge.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

file delete -force replica_timing.mag

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc label_on {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}

proc port_on {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label_on $name $layer $x0 $y0 $x1 $y1
    port make
}

# vias centred on (x, y), inside metal that the caller draws
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square v1 $x $y 0.1 }
proc via2 {x y} { square v2 $x $y 0.1 }
proc via3 {x y} { square v3 $x $y 0.1 }
proc via4 {x y} { square v4 $x $y 0.1 }

# landing pads of 0.5 x 0.3 um, long side along x or y
proc pad {layer x y {long x}} {
    if {$long eq "x"} {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    } else {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

# Metal2 at (x, y) down or up to Metal4, for the long Metal4 lines
proc drop {x y} {
    via2 $x $y
    pad m3 $x $y y
    via3 $x $y
    pad m4 $x $y
}

# diffusion contacts down a 0.3 um pad column, with the Metal1 strip over them
proc contacts {type x y0 y1} {
    set count [expr {max(1, int(($y1 - $y0 - 0.14 + 0.18) / 0.34))}]
    set span [expr {$count * 0.34 - 0.18}]
    set start [expr {($y0 + $y1 - $span) / 2.0}]
    for {set n 0} {$n < $count} {incr n} {
        set y [expr {$start + $n * 0.34}]
        rect $type [expr {$x + 0.07}] $y [expr {$x + 0.23}] [expr {$y + 0.16}]
    }
}

proc strip {x y0 y1} {
    rect m1 [expr {$x + 0.02}] $y0 [expr {$x + 0.28}] $y1
}

# gate contact on a 0.13 um gate starting at x, centred at height y
proc gate_contact {x y} {
    set centre [expr {$x + 0.065}]
    rect poly [expr {$centre - 0.15}] [expr {$y - 0.15}] [expr {$centre + 0.15}] [expr {$y + 0.15}]
    square pc $centre $y 0.08
    rect m1 [expr {$centre - 0.18}] [expr {$y - 0.13}] [expr {$centre + 0.18}] [expr {$y + 0.13}]
}

# ---------------------------------------------------------------------------
# floor plan (um)

set vss_rail {0.5 0.9}
set vdd_rail {5.25 5.65}
set n_bottom 1.2
set p_bottom 3.4
set track_a 2.58
set track_b 3.13
set left -3.1
set right 68.9
set driver_x 21.0

# trim units: 17 columns at 4.2 um, the outer two dummies with their switches held off, so that
# every unit has a plate on each side that floats when released. At 3.9 um, with dummies shorted
# on rml, the bottom plates coupled 0.7 fF to each neighbour and the end units 1.1 fF to rml.
set unit_pitch 4.2
set unit_x0 -2.3
set units 17
set unit_y 12.0
set bus_y {7.45 8.05 8.65 9.25}

# code inverters, placed so that their risers clear the first two units' plate risers
set inverter_x {-2.6 -0.85 0.9 3.6}

# Metal4 lines from the left end, name and centre. se runs beside the static trim[3] only.
set lines {trim[0] 1.05 trim[1] 1.6 trim[2] 2.15 se_en 3.13 pre_b 3.75 trim[3] 4.27 se 4.8}

load replica_timing -silent
box 0 0 0 0

# ---------------------------------------------------------------------------
# rails, wells and ties

rect m1 $left [lindex $vss_rail 0] $right [lindex $vss_rail 1]
rect m1 $left [lindex $vdd_rail 0] $right [lindex $vdd_rail 1]
rect nwell [expr {$left + 0.1}] 3.0 69.0 6.7

for {set x [expr {$left + 1.3}]} {$x < 68.0} {set x [expr {$x + 2.5}]} {
    rect psd $x 0.55 [expr {$x + 0.9}] 0.85
    square psc [expr {$x + 0.45}] 0.7 0.08
    rect nsd $x 5.3 [expr {$x + 0.9}] 5.6
    square nsc [expr {$x + 0.45}] 5.45 0.08
}

# ---------------------------------------------------------------------------
# trim code inverters (P 0.6 / N 0.3), at the left end under the bus risers.
# Pads are 0.28 um from the gate so that a strip can pass the gate contact.

for {set bit 0} {$bit < 4} {incr bit} {
    set x [lindex $inverter_x $bit]
    set gate [expr {$x + 0.58}]
    set centre [expr {$gate + 0.065}]
    set drain [expr {$x + 0.99}]
    rect ndiff $x $n_bottom [expr {$x + 1.29}] [expr {$n_bottom + 0.3}]
    rect pdiff $x $p_bottom [expr {$x + 1.29}] [expr {$p_bottom + 0.6}]
    contacts ndc $x $n_bottom [expr {$n_bottom + 0.3}]
    contacts ndc $drain $n_bottom [expr {$n_bottom + 0.3}]
    contacts pdc $x $p_bottom [expr {$p_bottom + 0.6}]
    contacts pdc $drain $p_bottom [expr {$p_bottom + 0.6}]
    rect poly $gate [expr {$n_bottom - 0.18}] [expr {$gate + 0.13}] [expr {$p_bottom + 0.78}]
    gate_contact $gate $track_a
    strip $x [lindex $vss_rail 0] [expr {$n_bottom + 0.35}]
    strip $x [expr {$p_bottom - 0.05}] [lindex $vdd_rail 1]
    strip $drain [expr {$n_bottom - 0.05}] [expr {$p_bottom + 0.65}]

    # input from its Metal4 line
    set line [lindex $lines [expr {[lsearch -exact $lines trim\[$bit\]] + 1}]]
    via1 $centre $track_a
    rect m2 [expr {$centre - 0.15}] [expr {min($line, $track_a) - 0.15}] [expr {$centre + 0.15}] [expr {max($line, $track_a) + 0.15}]
    drop $centre $line
    set end [expr {$centre + 0.25}]
    if {$bit == 3} {
        # trim[3] runs on between se and pre_b as a shield, as far as the se driver
        set end [expr {$driver_x + 3.37}]
    }
    rect m4 $left [expr {$line - 0.15}] $end [expr {$line + 0.15}]

    # output up a Metal3 riser to its trim_b bus line
    set riser [expr {$drain + 0.15}]
    set bus [lindex $bus_y $bit]
    via1 $riser 3.1
    rect m2 [expr {$riser - 0.1}] 2.72 [expr {$riser + 0.1}] 3.48
    via2 $riser 3.1
    rect m3 [expr {$riser - 0.1}] 2.72 [expr {$riser + 0.1}] [expr {$bus + 0.25}]
    via2 $riser $bus
    set bus_start($bit) [expr {$riser - 0.35}]
    set bus_end($bit) [expr {$riser + 0.25}]
}

# ---------------------------------------------------------------------------
# se_gen

# se driver: PMOS 6 um as four 1.5 um fingers, NMOS 1 um under the first gate
set x $driver_x
rect pdiff $x $p_bottom [expr {$x + 4.26}] [expr {$p_bottom + 1.5}]
rect ndiff $x $n_bottom [expr {$x + 1.29}] [expr {$n_bottom + 1.0}]
for {set finger 0} {$finger <= 4} {incr finger} {
    set pad_x [expr {$x + 0.99 * $finger}]
    contacts pdc $pad_x $p_bottom [expr {$p_bottom + 1.5}]
    if {$finger % 2 == 0} {
        strip $pad_x [expr {$p_bottom - 0.05}] [lindex $vdd_rail 1]
    } else {
        strip $pad_x 2.95 [expr {$p_bottom + 1.55}]
    }
}
for {set finger 0} {$finger < 4} {incr finger} {
    set gate [expr {$x + 0.58 + 0.99 * $finger}]
    set bottom [expr {$finger == 0 ? $n_bottom - 0.18 : $track_a - 0.15}]
    rect poly $gate $bottom [expr {$gate + 0.13}] [expr {$p_bottom + 1.68}]
}
rect poly [expr {$x + 0.58}] [expr {$track_a - 0.15}] [expr {$x + 3.68}] [expr {$track_a + 0.15}]
gate_contact [expr {$x + 0.58}] $track_a
contacts ndc $x $n_bottom [expr {$n_bottom + 1.0}]
contacts ndc [expr {$x + 0.99}] $n_bottom [expr {$n_bottom + 1.0}]
strip $x [lindex $vss_rail 0] [expr {$n_bottom + 1.05}]
strip [expr {$x + 0.99}] [expr {$n_bottom - 0.05}] 3.15
rect m1 [expr {$x + 1.01}] 2.95 [expr {$x + 3.25}] 3.15
set se_x [expr {$x + 3.12}]
via1 $se_x 4.8
pad m2 $se_x 4.8 y
drop $se_x 4.8
set driver_in [expr {$x + 0.645}]

# enable NAND2: parallel PMOS (fired 0.3 um, se_en 0.8 um), series NMOS 0.8 um
set x 26.0
rect pdiff $x $p_bottom [expr {$x + 1.29}] [expr {$p_bottom + 0.3}]
rect pdiff [expr {$x + 0.99}] $p_bottom [expr {$x + 2.28}] [expr {$p_bottom + 0.8}]
rect ndiff $x $n_bottom [expr {$x + 2.28}] [expr {$n_bottom + 0.8}]
contacts pdc $x $p_bottom [expr {$p_bottom + 0.3}]
contacts pdc [expr {$x + 0.99}] $p_bottom [expr {$p_bottom + 0.8}]
contacts pdc [expr {$x + 1.98}] $p_bottom [expr {$p_bottom + 0.8}]
contacts ndc $x $n_bottom [expr {$n_bottom + 0.8}]
contacts ndc [expr {$x + 1.98}] $n_bottom [expr {$n_bottom + 0.8}]
rect poly [expr {$x + 0.58}] [expr {$n_bottom - 0.18}] [expr {$x + 0.71}] [expr {$p_bottom + 0.48}]
rect poly [expr {$x + 1.57}] [expr {$n_bottom - 0.18}] [expr {$x + 1.70}] [expr {$p_bottom + 0.98}]
gate_contact [expr {$x + 0.58}] $track_a
gate_contact [expr {$x + 1.57}] $track_b
strip $x [expr {$n_bottom - 0.05}] 3.15
strip [expr {$x + 0.99}] 2.95 [expr {$p_bottom + 0.85}]
rect m1 [expr {$x + 0.02}] 2.95 [expr {$x + 1.27}] 3.15
strip $x [expr {$p_bottom - 0.05}] [lindex $vdd_rail 1]
strip [expr {$x + 1.98}] [expr {$p_bottom - 0.05}] [lindex $vdd_rail 1]
strip [expr {$x + 1.98}] [lindex $vss_rail 0] [expr {$n_bottom + 0.85}]
label_on xse_se_b m1 [expr {$x + 0.02}] 2.2 [expr {$x + 0.28}] 2.4

# se_b from the NAND output to the driver gates
via1 [expr {$x + 0.15}] $track_a
via1 $driver_in $track_a
rect m2 [expr {$driver_in - 0.15}] [expr {$track_a - 0.15}] [expr {$x + 0.25}] [expr {$track_a + 0.15}]
set fired_gate [expr {$x + 0.645}]
set enable_gate [expr {$x + 1.635}]
via1 $enable_gate $track_b
pad m2 $enable_gate $track_b
drop $enable_gate $track_b

# detector, drawn as the sense latch's input inverter: contacts and gates on slots 0.42 um
# apart, PMOS 2 x 0.6 um with the vddp source between the two fired drains, NMOS 0.3 um
set x 29.5
set slot [expr {$x + 0.15}]
proc slot_x {k} { global slot; return [expr {$slot + 0.42 * $k}] }
rect ndiff $x $n_bottom [expr {[slot_x 2] + 0.15}] [expr {$n_bottom + 0.3}]
rect pdiff $x $p_bottom [expr {[slot_x 4] + 0.15}] [expr {$p_bottom + 0.6}]
foreach k {0 2} { contacts ndc [expr {[slot_x $k] - 0.15}] $n_bottom [expr {$n_bottom + 0.3}] }
foreach k {0 2 4} { contacts pdc [expr {[slot_x $k] - 0.15}] $p_bottom [expr {$p_bottom + 0.6}] }
set gate_top [expr {$p_bottom + 0.78}]
rect poly [expr {[slot_x 1] - 0.065}] [expr {$n_bottom - 0.18}] [expr {[slot_x 1] + 0.065}] [expr {$gate_top + 0.3}]
rect poly [expr {[slot_x 3] - 0.065}] [expr {$p_bottom - 0.18}] [expr {[slot_x 3] + 0.065}] [expr {$gate_top + 0.3}]
set detector_gate [expr {[slot_x 5] + 0.05}]
rect poly [expr {[slot_x 1] - 0.065}] $gate_top [expr {$detector_gate + 0.15}] [expr {$gate_top + 0.3}]
gate_contact [expr {$detector_gate - 0.065}] [expr {$gate_top + 0.15}]
strip $x [expr {$n_bottom - 0.05}] [expr {$p_bottom + 0.45}]
strip [expr {[slot_x 2] - 0.15}] [lindex $vss_rail 0] [expr {$n_bottom + 0.35}]
strip [expr {[slot_x 2] - 0.15}] [expr {$p_bottom - 0.05}] [lindex $vdd_rail 1]
strip [expr {[slot_x 4] - 0.15}] [expr {$p_bottom + 0.1}] [expr {$p_bottom + 0.5}]
via1 [slot_x 0] [expr {$p_bottom + 0.3}]
via1 [slot_x 4] [expr {$p_bottom + 0.3}]
rect m2 [expr {[slot_x 0] - 0.1}] [expr {$p_bottom + 0.15}] [expr {[slot_x 4] + 0.1}] [expr {$p_bottom + 0.45}]
label_on xse_fired m1 [expr {$x + 0.02}] 2.0 [expr {$x + 0.28}] 2.2

# fired from the detector to the NAND
via1 [expr {$x + 0.15}] $track_a
via1 $fired_gate $track_a
rect m2 [expr {$fired_gate - 0.15}] [expr {$track_a - 0.15}] [expr {$x + 0.3}] [expr {$track_a + 0.15}]

# rml from the detector's gate contact down to the rml line
via1 $detector_gate [expr {$gate_top + 0.15}]
rect m2 [expr {$detector_gate - 0.15}] [expr {$track_a - 0.15}] [expr {$detector_gate + 0.15}] [expr {$gate_top + 0.3}]

# rml precharge (P 0.8), drain on the left
set x 32.3
rect pdiff $x $p_bottom [expr {$x + 1.29}] [expr {$p_bottom + 0.8}]
contacts pdc $x $p_bottom [expr {$p_bottom + 0.8}]
contacts pdc [expr {$x + 0.99}] $p_bottom [expr {$p_bottom + 0.8}]
rect poly [expr {$x + 0.58}] [expr {$track_b - 0.15}] [expr {$x + 0.71}] [expr {$p_bottom + 0.98}]
gate_contact [expr {$x + 0.58}] $track_b
strip $x [expr {$track_a - 0.15}] [expr {$p_bottom + 0.85}]
strip [expr {$x + 0.99}] [expr {$p_bottom - 0.05}] [lindex $vdd_rail 1]
set precharge_gate [expr {$x + 0.645}]
via1 $precharge_gate $track_b
rect m2 [expr {$precharge_gate - 0.15}] 2.97 [expr {$precharge_gate + 0.15}] 3.9
drop $precharge_gate 3.75

# rml on Metal2 from the detector gate and the precharge drain to the Metal5 strap
set strap 34.05
via1 [expr {$x + 0.15}] $track_a
rect m2 [expr {$detector_gate - 0.15}] [expr {$track_a - 0.15}] [expr {$strap + 0.2}] [expr {$track_a + 0.15}]
via2 $strap $track_a
pad m3 $strap $track_a y
via3 $strap $track_a
pad m4 $strap $track_a y
via4 $strap $track_a

# long Metal4 lines from the left end to se_gen
foreach {name end} [list se_en [expr {$enable_gate + 0.25}] pre_b [expr {$precharge_gate + 0.25}] se [expr {$se_x + 0.25}]] {
    set line [lindex $lines [expr {[lsearch -exact $lines $name] + 1}]]
    rect m4 $left [expr {$line - 0.15}] $end [expr {$line + 0.15}]
}

# ---------------------------------------------------------------------------
# trim units. Groups are interleaved about the centre column: group 3 in the odd
# columns, group 2 in columns 2, 6, 10 and 14, group 1 in 4 and 12, group 0 in 8.

proc group_of {column} {
    if {$column % 2 == 1} { return 3 }
    if {$column % 4 == 2} { return 2 }
    if {$column % 8 == 4} { return 1 }
    return 0
}

array set count {0 0 1 0 2 0 3 0}
for {set column 0} {$column < $units} {incr column} {
    set xc [expr {$unit_x0 + $unit_pitch * $column + $unit_pitch / 2.0}]

    # capacitor: bottom plate on Metal5, top plate on TopMetal1 down to the rml bus
    rect m5 [expr {$xc - 1.81}] [expr {$unit_y - 1.81}] [expr {$xc + 1.81}] [expr {$unit_y + 1.81}]
    rect m5 [expr {$xc - 0.31}] 9.2 [expr {$xc + 0.31}] [expr {$unit_y - 1.81}]
    rect mimcap [expr {$xc - 1.21}] [expr {$unit_y - 1.21}] [expr {$xc + 1.21}] [expr {$unit_y + 1.21}]
    rect mimcc [expr {$xc - 1.01}] [expr {$unit_y - 1.01}] [expr {$xc + 1.01}] [expr {$unit_y + 1.01}]
    rect m6 [expr {$xc - 1.01}] 9.1 [expr {$xc + 1.01}] [expr {$unit_y + 1.01}]

    set dummy [expr {$column == 0 || $column == $units - 1}]
    if {$dummy} {
        set name dummy_plate[expr {$column > 0}]
    } else {
        set group [group_of $column]
        set name xtrim_plate${group}_$count($group)
        incr count($group)
    }
    label_on $name m5 [expr {$xc - 0.31}] 9.8 [expr {$xc + 0.31}] 10.0

    # switch: PMOS 2 x 0.25 um sharing the plate drain, sources on vddp
    rect pdiff [expr {$xc - 0.75}] 6.025 [expr {$xc + 0.75}] 6.275
    foreach offset {-0.75 -0.15 0.45} {
        set pad_x [expr {$xc + $offset}]
        rect pdiff $pad_x 6.0 [expr {$pad_x + 0.3}] 6.3
        rect pdc [expr {$pad_x + 0.07}] 6.07 [expr {$pad_x + 0.23}] 6.23
    }
    foreach offset {-0.365 0.235} {
        rect poly [expr {$xc + $offset}] 5.845 [expr {$xc + $offset + 0.13}] 6.75
    }
    rect poly [expr {$xc - 1.35}] 6.45 [expr {$xc + 0.365}] 6.75
    square pc [expr {$xc - 1.2}] 6.6 0.08
    rect m1 [expr {$xc - 1.38}] 6.47 [expr {$xc - 1.02}] 6.73
    rect m1 [expr {$xc - 0.73}] [lindex $vdd_rail 0] [expr {$xc - 0.47}] 6.35
    rect m1 [expr {$xc + 0.47}] [lindex $vdd_rail 0] [expr {$xc + 0.73}] 6.35

    # gate to its group's trim_b line, or a dummy's to vddp
    if {$dummy} {
        rect m1 [expr {$xc - 1.33}] [lindex $vdd_rail 0] [expr {$xc - 1.07}] 6.73
    } else {
        set bus [lindex $bus_y $group]
        rect m1 [expr {$xc - 1.33}] 6.47 [expr {$xc - 1.07}] [expr {$bus + 0.2}]
        via1 [expr {$xc - 1.2}] $bus
        set bus_start($group) [expr {min($bus_start($group), $xc - 1.45)}]
        set bus_end($group) [expr {max($bus_end($group), $xc - 0.95)}]
    }

    # plate: drain up to the bottom plate's tab
    rect m1 [expr {$xc - 0.13}] 5.95 [expr {$xc + 0.13}] 7.05
    via1 $xc 6.9
    rect m2 [expr {$xc - 0.25}] 6.75 [expr {$xc + 0.25}] 7.05
    via2 $xc 6.9
    rect m3 [expr {$xc - 0.15}] 6.75 [expr {$xc + 0.15}] 9.75
    via3 $xc 9.5
    rect m4 [expr {$xc - 0.15}] 9.25 [expr {$xc + 0.15}] 9.75
    via4 $xc 9.5
}

# trim_b lines on Metal2
for {set bit 0} {$bit < 4} {incr bit} {
    set bus [lindex $bus_y $bit]
    rect m2 $bus_start($bit) [expr {$bus - 0.15}] $bus_end($bit) [expr {$bus + 0.15}]
}

# rml: TopMetal1 bus under the fingers, down to the Metal5 strap at the bottom edge
set first [expr {$unit_x0 + $unit_pitch / 2.0}]
set last [expr {$first + $unit_pitch * ($units - 1)}]
rect m6 [expr {$first - 1.01}] 7.3 [expr {$last + 1.01}] 9.1
rect v5 [expr {$strap - 0.31}] 7.89 [expr {$strap + 0.31}] 8.51
rect m5 [expr {$strap - 0.3}] 0.0 [expr {$strap + 0.3}] 8.0

# ---------------------------------------------------------------------------
# ports: rml at the bottom edge, everything else at the left end

port_on rml m5 [expr {$strap - 0.3}] 0.0 [expr {$strap + 0.3}] 0.7
foreach {name line} $lines {
    port_on $name m4 $left [expr {$line - 0.15}] [expr {$left + 0.6}] [expr {$line + 0.15}]
}
port_on vddp m1 $left [lindex $vdd_rail 0] [expr {$left + 0.6}] [lindex $vdd_rail 1]
port_on vss m1 $left [lindex $vss_rail 0] [expr {$left + 0.6}] [lindex $vss_rail 1]

save replica_timing
gds write replica_timing.gds
quit -noprompt
