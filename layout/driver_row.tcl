# CENTAM driver row: sl_driver and bl_driver of one bit stacked in each 4.2 um column under the core
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/driver_row.tcl

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

foreach old {driver_row_column driver_row_dummy driver_row_dummy_left driver_row} {
    file delete -force $old.mag
}

set pitch_x 4.2
set columns 16

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc label_on {name layer x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# One device a strip, bottom to top: the input chains, clock buffer, the two latches, the gates
# for qb and qs, the write driver, both NANDs with sen and the search-line outputs nearest the
# core. N and P strips alternate in mirrored pairs, so each net stays short. The NANDs and the
# outputs of sl and slb stand side by side in pairs (n2, p2), so that both lines see the same
# wiring. Taps: every active area lies within 16 um of a tap of its own kind.
# name type drain gate source W L
set devices {
    tap0   ptap vss  -    -    0   0
    mda1n  n dd1   din   vss  0.3 0.8
    mda1p  p dd1   din   vddp 0.6 0.8
    mda2p  p dd2   dd1   vddp 0.6 0.4
    mda2n  n dd2   dd1   vss  0.3 0.4
    mda3n  n dd3   dd2   vss  0.3 0.13
    mda3p  p dd3   dd2   vddp 0.6 0.13
    mda4p  p dd    dd3   vddp 0.6 0.13
    mda4n  n dd    dd3   vss  0.3 0.13
    mka1n  n kd1   mask  vss  0.3 0.8
    mka1p  p kd1   mask  vddp 0.6 0.8
    tap1   ntap vddp -    -    0   0
    mka2p  p kd2   kd1   vddp 0.6 0.4
    mka2n  n kd2   kd1   vss  0.3 0.4
    mka3n  n kd3   kd2   vss  0.3 0.13
    mka3p  p kd3   kd2   vddp 0.6 0.13
    mka4p  p kd    kd3   vddp 0.6 0.13
    mka4n  n kd    kd3   vss  0.3 0.13
    mcn1   n clkb  ck    vss  0.6 0.13
    mcp1   p clkb  ck    vddp 0.6 0.13
    mcp2   p clki  clkb  vddp 1.2 0.13
    mcn2   n clki  clkb  vss  0.3 0.13
    tap8   ptap vss  -    -    0   0
    mkt1p  p k     clki  kd   0.3 0.13
    mkt1n  n kd    clkb  k    0.3 0.13
    mki1n  n kb    k     vss  0.3 0.13
    mki1p  p kb    k     vddp 0.6 0.13
    mkf1p  p kf    kb    vddp 0.15 0.13
    mkf1n  n kf    kb    vss  0.15 0.13
    mkt2n  n kf    clki  k    0.15 0.13
    mkt2p  p k     clkb  kf   0.15 0.13
    mki2p  p mq    kb    vddp 0.3 0.13
    mki2n  n mq    kb    vss  0.15 0.13
    tap2   ntap vddp -    -    0   0
    mt1n   n dd    clkb  m    0.3 0.13
    mt1p   p m     clki  dd   0.3 0.13
    mi1p   p mb    m     vddp 0.6 0.13
    mi1n   n mb    m     vss  0.3 0.13
    mf1n   n mf    mb    vss  0.15 0.13
    mf1p   p mf    mb    vddp 0.15 0.13
    mt2p   p m     clkb  mf   0.15 0.13
    mt2n   n mf    clki  m    0.15 0.13
    mi2n   n q     mb    vss  0.4 0.13
    mi2p   p q     mb    vddp 0.8 0.13
    tap3   ptap vss  -    -    0   0
    mqbn   n qb    q     vss  0.6 0.13
    mqbn2  n qb    mq    vss  0.3 0.13
    mqsn1  n qs    mb    vss  0.6 0.13
    mqsn2  n qs    mq    vss  0.3 0.13
    mqsp2  p qs    mq    qsp  1.2 0.13
    mqsp1  p qsp   mb    vddp 1.2 0.13
    mqbp2  p qb    mq    qbp  1.2 0.13
    mqbp   p qbp   q     vddp 1.2 0.13
    tap4   ntap vddp -    -    0   0
    mip    p qn    q     vddp 0.6 0.13
    min    n qn    q     vss  0.3 0.13
    man1   n blb   q     wa1  1.2 0.13
    man2   n wa1   wen   vss  1.2 0.13
    mbn2   n wb1   wen   vss  1.2 0.13
    mbn1   n bl    qn    wb1  1.2 0.13
    tap5   ptap vss  -    -    0   0
    mbp1   p bl    qn    vddp 0.6 0.13
    mbp2   p bl    wen   vddp 0.6 0.13
    map2   p blb   wen   vddp 0.6 0.13
    map1   p blb   q     vddp 0.6 0.13
    tap6   ntap vddp -    -    0   0
    tap7   ptap vss  -    -    0   0
    ma2n   n a1    qs    vss  0.8 0.13
    mb2n   n2 b1   qb    vss  0.8 0.13
    ma1n   n sln   sen   a1   0.8 0.13
    mb1n   n2 slbn sen   b1   0.8 0.13
    ma2p   p sln   sen   vddp 0.8 0.13
    mb2p   p2 slbn sen   vddp 0.8 0.13
    ma1p   p sln   qs    vddp 0.8 0.13
    mb1p   p2 slbn qb    vddp 0.8 0.13
    tap9   ntap vddp -    -    0   0
    mop1   p sl    sln   vddp 3.0 0.13
    mop2   p2 slb  slbn  vddp 3.0 0.13
    tap10  ptap vss  -    -    0   0
    mon1   n sl    sln   vss  1.5 0.13
    mon2   n2 slb  slbn  vss  1.5 0.13
}

# Metal3 tracks over each column; the outer two on each side sit under the core's column ports
set tracks {0.22 0.64 1.06 1.475 1.89 2.305 2.72 3.14 3.56 3.98}
set pinned {sl 0 bl 1 blb 8 slb 9 vss 4 vddp 5 sln 2 slbn 7}
set preference {2 3 6 7 1 8 0 9}
set gate_x 2.1

# output tracks drop to the Metal2 ports here, clear of the core's bottom edge
set port_y -1.0

# strip heights; the top strip ends 1 um below the core. A device of type n2 or p2 goes beside
# the one before it on the same active rows, with its gate contacted above, at least 2.38 um over
# the first gate so that the six lanes stay apart.
proc pair_reach {width other} {
    return [expr {max(2.38, 0.72 + max($width, $other, 0.3))}]
}

set strips {}
set y 0.0
foreach {name type drain gate source width length} $devices {
    if {[string index $type end] eq "2"} {
        set strip [lindex $strips end]
        set y [expr {[lindex $strip 7] + 0.15 + [pair_reach $width [lindex $strip 5]] + 0.48}]
        lset strips end [concat $strip [list $drain $gate $source $width $length]]
        continue
    }
    if {[string match *tap $type]} {
        set height 0.90
    } else {
        set height [expr {max(1.46, 0.87 + max($width, 0.3))}]
    }
    lappend strips [list $name $type $drain $gate $source $width $length $y]
    set y [expr {$y + $height}]
}
set base [expr {-1.0 - $y}]
set bottom [snap [expr {$base - 2.2}]]
set rail_y(vss) [expr {$bottom + 0.75}]
set rail_y(vddp) [expr {$bottom + 1.35}]
set rail_y(ck) [expr {$bottom + 1.95}]

# one transistor: gate contact below the active area, or above it when the active area's lower
# edge is given (the right-hand device of a pair); drain and source contacts in columns on either
# side. Returns the source, gate and drain lane points.
proc transistor {type x gate_y width length {active_y ""}} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set height [expr {max($width, 0.3)}]
    if {$active_y eq ""} {
        set active_y [expr {$gate_y + 0.36}]
        set source_y [expr {$gate_y + 0.56}]
        set drain_y [expr {$gate_y + 0.98}]
    } else {
        set source_y [expr {$gate_y - 0.56}]
        set drain_y [expr {$gate_y - 0.98}]
    }
    set reach [expr {$width >= 0.3 ? 0.19 : 0.25}]
    set source_x [snap [expr {$x - $length / 2.0 - $reach}]]
    set drain_x [snap [expr {$x + $length / 2.0 + $reach}]]

    # narrow devices widen only at the contacts, 0.1 um from the gate
    if {$width >= 0.3} {
        rect $diff [expr {$source_x - 0.15}] $active_y [expr {$drain_x + 0.15}] [expr {$active_y + $width}]
    } else {
        rect $diff $source_x $active_y $drain_x [expr {$active_y + $width}]
        foreach cx [list $source_x $drain_x] {
            rect $diff [expr {$cx - 0.15}] $active_y [expr {$cx + 0.15}] [expr {$active_y + 0.3}]
        }
    }

    set count [expr {max(1, int(($height + 0.04) / 0.34 + 1e-6))}]
    set first [expr {$active_y + ($height - ($count * 0.34 - 0.18)) / 2.0}]
    foreach cx [list $source_x $drain_x] {
        for {set i 0} {$i < $count} {incr i} {
            set cy [expr {$first + $i * 0.34}]
            rect $contact [expr {$cx - 0.08}] $cy [expr {$cx + 0.08}] [expr {$cy + 0.16}]
        }
    }
    set contacts_top [expr {$first + $count * 0.34 - 0.18}]

    set poly_low [expr {min($gate_y - 0.15, $active_y - 0.18)}]
    set poly_high [expr {max($gate_y + 0.15, $active_y + $height + 0.18)}]
    rect poly [expr {$x - $length / 2.0}] $poly_low [expr {$x + $length / 2.0}] $poly_high
    rect poly [expr {$x - 0.15}] [expr {$gate_y - 0.15}] [expr {$x + 0.15}] [expr {$gate_y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$gate_y - 0.08}] [expr {$x + 0.08}] [expr {$gate_y + 0.08}]
    rect m1 [expr {$x - 0.15}] [expr {$gate_y - 0.15}] [expr {$x + 0.15}] [expr {$gate_y + 0.15}]

    foreach {cx lane} [list $source_x $source_y $drain_x $drain_y] {
        set low [expr {min($first - 0.05, $lane - 0.145)}]
        set high [expr {max($contacts_top + 0.05, $lane + 0.145, $low + 0.42)}]
        rect m1 [expr {$cx - 0.11}] $low [expr {$cx + 0.11}] $high
    }
    return [list $source_x $source_y $x $gate_y $drain_x $drain_y]
}

proc tap {type y0} {
    set diff [expr {$type eq "ntap" ? "nsd" : "psd"}]
    set contact [expr {$type eq "ntap" ? "nsc" : "psc"}]
    rect $diff 1.5 [expr {$y0 + 0.30}] 2.7 [expr {$y0 + 0.60}]
    foreach cx {1.76 2.10 2.44} {
        rect $contact [expr {$cx - 0.08}] [expr {$y0 + 0.37}] [expr {$cx + 0.08}] [expr {$y0 + 0.53}]
    }
    rect m1 1.55 [expr {$y0 + 0.32}] 2.65 [expr {$y0 + 0.58}]
    return [list 2.1 [expr {$y0 + 0.45}]]
}

array set span {}
proc reach {net y} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set span($net) [list $y $y]
    }
}

# column cell: devices, then wells, then lanes and tracks
load driver_row_column -silent
set lanes {}
set wells {}
foreach strip $strips {
    lassign $strip name type drain gate source width length y
    set y0 [expr {$base + $y}]
    if {[string match *tap $type]} {
        lassign [tap $type $y0] lx ly
        lappend lanes [list $drain $lx $ly]
        lappend wells [list [expr {$type eq "ntap"}] [expr {$y0 + 0.30}] [expr {$y0 + 0.60}]]
    } elseif {[llength $strip] == 8} {
        lassign [transistor $type $gate_x [expr {$y0 + 0.15}] $width $length] sx sy gx gy dx dy
        lappend lanes [list $source $sx $sy] [list $gate $gx $gy] [list $drain $dx $dy]
        set active_y [expr {$y0 + 0.51}]
        lappend wells [list [expr {$type eq "p"}] $active_y [expr {$active_y + max($width, 0.3)}]]
    } else {
        # a pair: its N active areas keep 0.31 um from the N-well spines at x = 0 and 4.2
        lassign [lrange $strip 8 end] drain_b gate_b source_b width_b length_b
        set gate_y [expr {$y0 + 0.15}]
        set gate_b_y [expr {$gate_y + [pair_reach $width_b $width]}]
        lassign [transistor $type 1.40 $gate_y $width $length] sx sy gx gy dx dy
        lappend lanes [list $source $sx $sy] [list $gate $gx $gy] [list $drain $dx $dy]
        lassign [transistor $type 3.05 $gate_b_y $width_b $length_b [expr {$y0 + 0.51}]] sx sy gx gy dx dy
        lappend lanes [list $source_b $sx $sy] [list $gate_b $gx $gy] [list $drain_b $dx $dy]
        lappend wells [list [expr {$type eq "p"}] [expr {$y0 + 0.51}] [expr {$y0 + 0.51 + max($width, $width_b, 0.3)}]]
    }
}
foreach lane $lanes {
    lassign $lane net lx ly
    reach $net $ly
}

# N-wells: one band for each run of P strips, split halfway to the next N active area, all
# joined by a spine along the column's left edge
set bands {}
set count [llength $wells]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $wells $i] is_p low high
    if {!$is_p} continue
    set start $i
    while {$i + 1 < $count && [lindex $wells [expr {$i + 1}] 0]} { incr i }
    set band_low [expr {$start > 0 ? ([lindex $wells [expr {$start - 1}] 2] + [lindex $wells $start 1]) / 2.0 : [lindex $wells $start 1] - 0.6}]
    set band_high [expr {$i + 1 < $count ? ([lindex $wells $i 2] + [lindex $wells [expr {$i + 1}] 1]) / 2.0 : [lindex $wells $i 2] + 0.4}]
    lappend bands [list $band_low $band_high]
}
proc draw_wells {} {
    global bands pitch_x
    foreach band $bands {
        lassign $band low high
        rect nwell 0 $low $pitch_x $high
    }
    rect nwell 0 [lindex $bands 0 0] 0.62 [lindex $bands end 1]
}
draw_wells

# nets that enter at the bottom edge or from a Metal4 rail
foreach net {din mask} {
    reach $net [expr {$bottom + 0.15}]
}
foreach net {vss vddp ck} {
    reach $net $rail_y($net)
}
foreach net {sen wen} {
    set rail_y($net) [lindex $span($net) 0]
}
foreach net {sl slb bl blb} {
    reach $net $port_y
}

# track assignment: pinned nets first, then the rest in the first order that fits, from the
# bottom up, from the top down, or longest first
proc fits {track low high} {
    global used
    if {![info exists used($track)]} { return 1 }
    foreach taken $used($track) {
        lassign $taken other_low other_high
        if {$low < $other_high + 0.51 && $other_low < $high + 0.51} { return 0 }
    }
    return 1
}

proc assign {order} {
    global used track_of pinned span preference
    array unset used
    array unset track_of
    foreach {net track} $pinned {
        set track_of($net) $track
        lappend used($track) $span($net)
    }
    foreach net $order {
        lassign $span($net) low high
        foreach track $preference {
            if {[fits $track $low $high]} {
                set track_of($net) $track
                lappend used($track) $span($net)
                break
            }
        }
        if {![info exists track_of($net)]} { return 0 }
    }
    return 1
}

set free {}
foreach net [array names span] {
    if {$net ni $pinned} {
        lassign $span($net) low high
        lappend free [list $net $low $high [expr {$high - $low}]]
    }
}
set orders [list [lsort -real -index 1 $free] [lsort -real -decreasing -index 2 $free] [lsort -real -decreasing -index 3 $free]]
set routed 0
foreach order $orders {
    if {[assign [lmap item $order {lindex $item 0}]]} {
        set routed 1
        break
    }
}
if {!$routed} {
    error "the nets do not fit on the tracks"
}

# tracks on Metal3, lanes on Metal2. The NAND outputs run on Metal5 over their own track
# instead, stacked up only at the lanes: on Metal3 between two busy tracks sln carried 8 fF,
# which cost 50 ps of the sen to sl delay, and each fF left on it costs about 7 ps more.
set upper {sln slbn}
foreach net [array names span] {
    lassign $span($net) low high
    set tx [lindex $tracks $track_of($net)]
    set layer [expr {$net in $upper ? "m5" : "m3"}]
    rect $layer [expr {$tx - 0.1}] [expr {$low - 0.15}] [expr {$tx + 0.1}] [expr {$high + 0.15}]
}
foreach lane $lanes {
    lassign $lane net lx ly
    set tx [lindex $tracks $track_of($net)]
    set left [expr {min($lx, $tx) - 0.15}]
    set right [expr {max($lx, $tx) + 0.15}]
    if {$right - $left < 0.75} {
        if {$lx < 2.1} { set right [expr {$left + 0.75}] } else { set left [expr {$right - 0.75}] }
    }
    rect m2 $left [expr {$ly - 0.1}] $right [expr {$ly + 0.1}]
    cut v1 $lx $ly
    cut v2 $tx $ly
    if {$net in $upper} {
        lappend landings($net) $ly
    }
}

# Metal3 and Metal4 landings on the upper tracks, joined where two would stand closer than
# the spacing. The sen rail lies on a sen gate lane, at least 0.98 um from any landing.
foreach net $upper {
    set tx [lindex $tracks $track_of($net)]
    set ys [lsort -real $landings($net)]
    set low [expr {[lindex $ys 0] - 0.36}]
    set high [expr {[lindex $ys 0] + 0.36}]
    foreach ly [concat [lrange $ys 1 end] end] {
        if {$ly ne "end" && $ly - 0.36 < $high + 0.21} {
            set high [expr {$ly + 0.36}]
            continue
        }
        rect m3 [expr {$tx - 0.1}] $low [expr {$tx + 0.1}] $high
        rect m4 [expr {$tx - 0.1}] $low [expr {$tx + 0.1}] $high
        if {$ly ne "end"} {
            set low [expr {$ly - 0.36}]
            set high [expr {$ly + 0.36}]
        }
    }
    foreach ly $ys {
        cut v3 $tx $ly
        cut v4 $tx $ly
    }
}

foreach net {vss vddp ck sen wen} {
    cut v3 [lindex $tracks $track_of($net)] $rail_y($net)
}

# outputs down to Metal2 under the core's ports
foreach {net offset} {sl 0.115 bl 0.535 blb 3.455 slb 3.875} {
    set tx [lindex $tracks $track_of($net)]
    rect m2 $offset [expr {$port_y - 0.15}] [expr {$offset + 0.21}] 0.0
    cut v2 $tx $port_y
}
save driver_row_column

# track map, for the log
foreach net [lsort [array names track_of]] {
    puts "track $net $track_of($net) [lindex $tracks $track_of($net)] $span($net)"
}

# dummy column: the same wells, and every track on vss
proc draw_dummy {name} {
    global tracks rail_y port_y
    load $name -silent
    draw_wells
    foreach tx $tracks {
        rect m3 [expr {$tx - 0.1}] [expr {$rail_y(vss) - 0.15}] [expr {$tx + 0.1}] [expr {$port_y + 0.15}]
        cut v3 $tx $rail_y(vss)
    }
}
draw_dummy driver_row_dummy
save driver_row_dummy

# The left dummy stops 0.85 um below the sense column's bottom dummy row (y = -3.6), which
# sits beside it once the parts are placed.
draw_dummy driver_row_dummy_left
box 0 -4.45um ${pitch_x}um 0
erase
save driver_row_dummy_left

# row: dummy, 16 columns, dummy
load driver_row -silent
box 0 0 0 0

# cells sit below their origin, so place them by it rather than by their lower left corner
proc place {cell id x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $id
}

place driver_row_dummy_left xdummy_left [expr {-$pitch_x}] 0
for {set column 0} {$column < $columns} {incr column} {
    place driver_row_column xcolumn_$column [expr {$column * $pitch_x}] 0
}
place driver_row_dummy xdummy_right [expr {$columns * $pitch_x}] 0

set left [expr {-$pitch_x}]
set right [expr {($columns + 1) * $pitch_x}]
foreach net {vss vddp ck sen wen} {
    rect m4 $left [expr {$rail_y($net) - 0.15}] $right [expr {$rail_y($net) + 0.15}]
}

proc port_on {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label_on $name $layer $x0 $y0 $x1 $y1
    port make
}

# ports in the schematic's order
foreach net {din mask} {
    set tx [lindex $tracks $track_of($net)]
    for {set column 15} {$column >= 0} {incr column -1} {
        set x [expr {$column * $pitch_x + $tx}]
        port_on $net\[$column\] m3 [expr {$x - 0.1}] [expr {$bottom - 0.15}] [expr {$x + 0.1}] [expr {$bottom + 0.35}]
    }
}
foreach net {ck sen wen} {
    port_on $net m4 $left [expr {$rail_y($net) - 0.15}] [expr {$left + 0.6}] [expr {$rail_y($net) + 0.15}]
}
foreach {net offset} {sl 0.115 slb 3.875 bl 0.535 blb 3.455} {
    for {set column 15} {$column >= 0} {incr column -1} {
        set x [expr {$column * $pitch_x + $offset}]
        port_on $net\[$column\] m2 $x -0.7 [expr {$x + 0.21}] 0.0
    }
}
foreach net {vddp vss} {
    port_on $net m4 $left [expr {$rail_y($net) - 0.15}] [expr {$left + 0.6}] [expr {$rail_y($net) + 0.15}]
}

# latch outputs, probed by the macro benches
set tx [lindex $tracks $track_of(q)]
set qy [expr {[lindex $span(q) 0] + 0.2}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x + $tx}]
    label_on q\[$column\] m3 [expr {$x - 0.1}] $qy [expr {$x + 0.1}] [expr {$qy + 0.2}]
}

save driver_row
gds write driver_row.gds
quit -noprompt
