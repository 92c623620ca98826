# CENTAM sense column: a sense latch and a valid bit for every core row, and a dummy row at each end
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sense_column.tcl

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

foreach old {sense_column_row sense_column} {
    file delete -force $old.mag
}

set pitch_y 3.6
set rows 16

# Devices sit on slots 0.42 um apart, gates and contacted nodes alternating.
# Slot 99 is 0.8 um inside the right edge, which abuts the core at x = 0.
set slot_x0 -42.38
set slot_pitch 0.42
set left -45.28
set right 0.0

# coordinates snap to the 5 nm grid
proc rect {layer x0 y0 x1 y1} {
    lassign [lmap v [list $x0 $y0 $x1 $y1] {format %.3f [expr {round($v * 200) / 200.0}]}] x0 y0 x1 y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc label_on {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}

proc xs {slot} {
    global slot_x0 slot_pitch
    return [expr {$slot_x0 + $slot * $slot_pitch}]
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Row floor plan, from the bottom: NMOS gate contacts, NMOS (grown up from y 0.45),
# a gap that also takes gate contacts, PMOS (grown down from y 3.12) in the N-well,
# PMOS gate contacts. Gates of one net in a row of fingers share a poly bar, an NMOS
# and a PMOS gate on one slot share their poly, and an NMOS and a PMOS drain on one
# slot share a Metal1 strap. Each such group then has one pin, which goes up to
# Metal2 and runs vertically to its net's Metal3 track.
set track_y [dict create t0 0.415 t1 0.835 t2 1.255 t3 1.675 t4 2.095 t5 2.515 t6 2.935 t7 3.355]
set n_base 0.45
set p_top 3.12
set gates [dict create]
set nodes [dict create]

proc node_contacts {side slot height net} {
    global n_base p_top nodes
    set x [xs $slot]
    set count [expr {max(1, int(($height - 0.14 + 0.18) / 0.34 + 1e-6))}]
    set ys {}
    for {set k 0} {$k < $count} {incr k} {
        if {$side eq "n"} {
            set y0 [expr {$n_base + 0.07 + 0.34 * $k}]
        } else {
            set y0 [expr {$p_top - 0.23 - 0.34 * $k}]
        }
        rect [expr {$side eq "n" ? "ndc" : "pdc"}] [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] [expr {$y0 + 0.16}]
        lappend ys $y0
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.05}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.21}]
    if {$high - $low < 0.45} {
        if {$side eq "n"} { set high [expr {$low + 0.45}] } else { set low [expr {$high - 0.45}] }
    }
    rect m1 [expr {$x - 0.105}] $low [expr {$x + 0.105}] $high
    dict set nodes $side,$slot [list $net $low $high]
}

# items: node {gate width} node {gate width} ... node; node "-" is an uncontacted series node
proc strip {side start items} {
    global n_base p_top gates
    set count [llength $items]
    for {set k 0} {$k < $count} {incr k 2} {
        set slot [expr {$start + $k}]
        set x [xs $slot]
        set height 0.30
        foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$j >= 0 && $j < $count} {
                set height [expr {max($height, [lindex $items $j 1])}]
            }
        }
        if {$side eq "n"} {
            rect ndiff [expr {$x - 0.15}] $n_base [expr {$x + 0.15}] [expr {$n_base + $height}]
        } else {
            rect pdiff [expr {$x - 0.15}] [expr {$p_top - $height}] [expr {$x + 0.15}] $p_top
        }
        set net [lindex $items $k]
        if {$net ne "-"} {
            node_contacts $side $slot $height $net
        }
    }
    for {set k 1} {$k < $count} {incr k 2} {
        set slot [expr {$start + $k}]
        set x [xs $slot]
        lassign [lindex $items $k] net width
        set x0 [expr {$x - $::slot_pitch}]
        set x1 [expr {$x + $::slot_pitch}]
        if {$side eq "n"} {
            rect ndiff $x0 $n_base $x1 [expr {$n_base + $width}]
            rect poly [expr {$x - 0.065}] 0.27 [expr {$x + 0.065}] [expr {$n_base + $width + 0.18}]
        } else {
            rect pdiff $x0 [expr {$p_top - $width}] $x1 $p_top
            rect poly [expr {$x - 0.065}] [expr {$p_top - $width - 0.18}] [expr {$x + 0.065}] 3.30
        }
        dict set gates $side,$slot $net
    }
}

# substrate and well ties
proc tap {side slot net} {
    global nodes
    set x [xs $slot]
    if {$side eq "n"} {
        # tall enough for the pSD area rule (pSD.k)
        rect psd [expr {$x - 0.15}] 0.45 [expr {$x + 0.15}] 1.25
        rect psc [expr {$x - 0.08}] 0.52 [expr {$x + 0.08}] 0.68
        rect psc [expr {$x - 0.08}] 0.86 [expr {$x + 0.08}] 1.02
        rect m1 [expr {$x - 0.105}] 0.47 [expr {$x + 0.105}] 1.07
        dict set nodes n,$slot [list $net 0.47 1.07]
    } else {
        rect nsd [expr {$x - 0.15}] 2.70 [expr {$x + 0.15}] 3.12
        rect nsc [expr {$x - 0.08}] 2.89 [expr {$x + 0.08}] 3.05
        rect m1 [expr {$x - 0.105}] 2.65 [expr {$x + 0.105}] 3.10
        dict set nodes p,$slot [list $net 2.65 3.10]
    }
}

# poly bars along fingers of one net, poly through a shared NMOS and PMOS gate,
# Metal1 straps between an NMOS and a PMOS drain of one net. Gates stop at their
# 0.18 um end cap and bars are 0.13 um wide, because field poly on bb slows the flag
# (one 4.3 um bar cost 2.4 ps).
proc join_groups {supplies} {
    global gates nodes
    dict for {key net} $gates {
        lassign [split $key ,] side slot
        set x [xs $slot]
        set next [expr {$slot + 2}]
        if {[dict exists $gates $side,$next] && [dict get $gates $side,$next] eq $net} {
            # fingers already joined through the PMOS bar need no NMOS bar
            set shared 1
            foreach finger [list $slot $next] {
                if {![dict exists $gates p,$finger] || [dict get $gates p,$finger] ne $net} { set shared 0 }
            }
            if {$side eq "n"} {
                if {!$shared} {
                    rect poly [expr {$x - 0.065}] 0.15 [expr {[xs $next] + 0.065}] 0.28
                }
            } else {
                rect poly [expr {$x - 0.065}] 3.29 [expr {[xs $next] + 0.065}] 3.42
            }
        }
        if {$side eq "n" && [dict exists $gates p,$slot] && [dict get $gates p,$slot] eq $net} {
            rect poly [expr {$x - 0.065}] 0.27 [expr {$x + 0.065}] 3.30
        }
    }
    dict for {key value} $nodes {
        lassign [split $key ,] side slot
        lassign $value net low
        if {$side ne "n" || $net in $supplies || ![dict exists $nodes p,$slot]} continue
        lassign [dict get $nodes p,$slot] other - high
        if {$other eq $net} {
            rect m1 [expr {[xs $slot] - 0.105}] $low [expr {[xs $slot] + 0.105}] $high
        }
    }
}

# One pin of a group: b, t and m are gate contacts below, above and between the
# transistors, n and p a drain's contact, s a point on a drain strap. Returns
# {x y side}, side telling which way a short stub may grow.
proc pin_at {code track} {
    global gates nodes track_y
    regexp {^(-?[0-9]+)([btmnps])$} $code - slot kind
    set x [xs $slot]
    set ty [dict get $track_y $track]
    switch $kind {
        b {
            rect poly [expr {$x - 0.15}] 0.08 [expr {$x + 0.15}] 0.38
            rect pc [expr {$x - 0.08}] 0.15 [expr {$x + 0.08}] 0.31
            rect m1 [expr {$x - 0.105}] 0.08 [expr {$x + 0.105}] 0.53
            set y 0.30
            set side n
        }
        t {
            rect poly [expr {$x - 0.15}] 3.19 [expr {$x + 0.15}] 3.49
            rect pc [expr {$x - 0.08}] 3.26 [expr {$x + 0.08}] 3.42
            rect m1 [expr {$x - 0.105}] 3.02 [expr {$x + 0.105}] 3.47
            set y 3.30
            set side p
        }
        m {
            if {[dict exists $gates n,$slot]} {
                rect poly [expr {$x - 0.065}] 0.27 [expr {$x + 0.065}] 1.76
            } else {
                rect poly [expr {$x - 0.065}] 1.46 [expr {$x + 0.065}] 3.30
            }
            rect poly [expr {$x - 0.15}] 1.46 [expr {$x + 0.15}] 1.76
            rect pc [expr {$x - 0.08}] 1.53 [expr {$x + 0.08}] 1.69
            rect m1 [expr {$x - 0.105}] 1.385 [expr {$x + 0.105}] 1.835
            set y 1.61
            set side [expr {$ty < $y ? "n" : "p"}]
        }
        s {
            lassign [dict get $nodes n,$slot] - low_n high_n
            lassign [dict get $nodes p,$slot] - low_p high_p
            set bottom [expr {round(($low_n + $high_n) * 100) / 200.0}]
            set top [expr {round(($low_p + $high_p) * 100) / 200.0}]
            set y [expr {min(max($ty, $bottom), $top)}]
            set side [expr {$ty < $y ? "n" : "p"}]
        }
        default {
            lassign [dict get $nodes $kind,$slot] - low high
            set y [expr {round(($low + $high) * 100) / 200.0}]
            set side $kind
        }
    }
    via v1 $x $y
    return [list $x $y $side]
}

# Metal2 stubs from the pins to the track, the track on Metal3, and a Metal3-to-Metal4
# via at each strap
proc route {track places straps} {
    global track_y
    set y [dict get $track_y $track]
    set xs_all {}
    foreach place $places {
        lassign $place x pin_y side
        set low [expr {min($y, $pin_y) - 0.145}]
        set high [expr {max($y, $pin_y) + 0.145}]
        if {$high - $low < 0.72} {
            if {$side eq "n"} {
                set low [expr {max(0.09, $high - 0.72)}]
                set high [expr {max($high, $low + 0.72)}]
            } else {
                set high [expr {min(3.545, $low + 0.72)}]
                set low [expr {min($low, $high - 0.72)}]
            }
        }
        rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        via v2 $x $y
        lappend xs_all $x
    }
    foreach slot $straps {
        set x [xs $slot]
        via v3 $x $y
        lappend xs_all $x
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs_all] - 0.145}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs_all] + 0.145}]
    if {$x1 - $x0 < 0.72} {
        set middle [expr {($x0 + $x1) / 2}]
        set x0 [expr {$middle - 0.36}]
        set x1 [expr {$middle + 0.36}]
    }
    rect m3 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
}

# One row: the sense latch on slots -2 to 72 (N-well on vddp), a gap with a vss strap,
# and the valid bit on slots 79 to 95 (N-well on vdd). The two wells are 2.1 um apart.
load sense_column_row -silent

# flag buffer, 5 fingers, and the flag's inverter b with its resets
strip n 0 {match {bb 0.6} vss {bb 0.6} match {bb 0.6} vss {bb 0.6} match {bb 0.6} vss {bb 0.15} b {clr 0.3} vss {frst 0.3} b}
strip p 0 {match {bb 1.2} vddp {bb 1.2} match {bb 1.2} vddp {bb 1.2} match {bb 1.2} vddp {bb 0.15} b}

# slave keeper and the slave's clocked input, 7.2u and 4.8u in 7 and 5 fingers
strip p 16 {vddp {b 0.3} - {se 0.3} bb {seb 0.96} ls1 {seb 0.96} bb {seb 0.96} ls1 {seb 0.96} bb {seb 0.96} ls1 {ad 1.03} vddp {ad 1.03} ls1 {ad 1.03} vddp {ad 1.03} ls1 {ad 1.03} vddp {ad 1.03} ls1 {ad 1.03} vddp}
strip n 20 {vss {b 0.3} - {seb 0.3} bb {se 0.45} ls2 {se 0.45} bb}
strip n 30 {ls2 {ad 0.675} vss {ad 0.675} ls2 {ad 0.675} vss {ad 0.675} ls2}

# slave drive copies ax and ad
strip p 44 {vddp {ax 1.2} ad {ax 1.2} vddp {ab 0.3} ax}
strip n 44 {vss {ax 0.6} ad {ax 0.6} vss {ab 0.15} ax}

# master inverter and keeper, transmission gate, input inverter
strip p 52 {ab {a 0.3} vddp {ab 0.15} - {seb 0.15} a {se 0.15} sense {ml 0.6} vddp {ml 0.6} sense}
strip n 52 {ab {a 0.15} vss {ab 0.15} - {se 0.15} a}
strip n 60 {a {seb 0.15} sense {ml 0.3} vss {se 0.6} seb}

# local se complement and ml precharge
strip p 66 {seb {se 0.3} vddp {pre_b 0.5} ml}

tap n -2 vss
tap p -2 vddp
tap n 72 vss
tap p 72 vddp
rect nwell [expr {[xs -2] - 0.39}] 1.61 [expr {[xs 72] + 0.39}] 3.45

# valid bit: storage, set and clear, invalid-word pull-down on ml
strip p 79 {vb {v 0.15} vdd {vb 0.15} v}
strip n 79 {vb {v 0.15} vss {vb 0.15} v {clr 0.5} vss {wl 0.5} vb}
strip n 89 {ml {vb 0.6} - {sen 0.6} vss}
tap p 85 vdd
tap n 95 vss
rect nwell [expr {[xs 79] - 0.46}] 1.61 [expr {[xs 85] + 0.39}] 3.45

set supplies {vss t0 vddp t7 vdd t7}
join_groups [dict keys $supplies]

# supplies: every source and tie to its track
dict for {net track} $supplies {
    set places {}
    dict for {key value} $nodes {
        lassign [split $key ,] side slot
        if {[lindex $value 0] eq $net} {
            lappend places [pin_at $slot$side $track]
        }
    }
    route $track $places [dict get {vss {-1 75} vddp 46 vdd 81} $net]
}

# signals: track, pins and straps of each net. A stub must clear any other net's stub
# on its slot and a track any other segment on its row of Metal3; the pins and tracks
# below meet both and keep the wires short. se and clr have two segments each.
# se, bb and b switch together when se rises, and each fF per row on bb or se costs
# the flag about 5 ps, so no track beside bb's carries se or b.
set track_of [dict create]
foreach {net track pins straps} {
    match t2 {0s 4s 8s} {}
    bb t4 {11m 24s 28s 20p} {}
    b t1 {21b 17m 12s 16n} {}
    clr t2 {13m} {13}
    clr t1 {84b} {84}
    frst t6 {15b} {15}
    se t2 {25b 19m} {23}
    se t2 {57m 65m 59m 67m} {62}
    seb t6 {29t 61b 57t 66s} {}
    ls1 t5 {22p 26p 30p 34p 38p 42p} {}
    ls2 t1 {26n 30n 34n 38n} {}
    ad t2 {43m 46s} {}
    ax t3 {47m 50s} {}
    ab t2 {49m 55m 52s} {}
    a t1 {53b 58s} {}
    sense t4 {62n 60p 64p} {}
    pre_b t6 {69t} {69}
    ml t3 {63m 89n 70p} {97}
    v t4 {80m 83s} {}
    vb t2 {82m 90m 79s 87n} {}
    sen t2 {92m} {92}
    wl t4 {86m} {86}
} {
    route $track [lmap code $pins {pin_at $code $track}] $straps
    dict set track_of $net $track
}

# a's NMOS drains on either side of the empty slot 59 join on Metal1, so that a's track
# ends at slot 58 and runs beside less of se's
set low [lindex [dict get $nodes n,58] 1]
rect m1 [expr {[xs 58] - 0.105}] $low [expr {[xs 60] + 0.105}] [expr {$low + 0.26}]

# The word line crosses the row on Metal5 and drops to Metal3 at both ends and at the
# valid bit's set gate, so that Metal3 keeps one more track in the row.
set wl_y 2.135
rect m5 [expr {[xs -5] - 0.145}] 1.985 [expr {[xs 99] + 0.145}] 2.285
foreach slot {-5 99} {
    set x [xs $slot]
    rect m3 [expr {$x - 0.36}] 1.985 [expr {$x + 0.36}] 2.285
    rect m4 [expr {$x - 0.15}] 1.885 [expr {$x + 0.15}] 2.385
    via v3 $x $wl_y
    via v4 $x $wl_y
}
set x [xs 86]
rect m4 [expr {$x - 0.15}] 1.885 [expr {$x + 0.15}] 2.385
via v4 $x $wl_y

# ml comes in on Metal5 and drops to its track at slot 97
set x [xs 97]
set ml_y [dict get $track_y [dict get $track_of ml]]
rect m4 [expr {$x - 0.15}] 0.015 [expr {$x + 0.15}] [expr {$ml_y + 0.145}]
rect m5 [expr {$x - 0.36}] 0.015 [expr {$x + 0.36}] 0.225
via v4 $x 0.12

# straps on Metal4 through the row
foreach slot {-1 13 15 23 46 62 69 75 81 84 92} {
    set x [xs $slot]
    rect m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $pitch_y
}
save sense_column_row

# column: dummy rows -1 and 16, word rows 0 to 15. Rows are never mirrored, so that every
# latch faces the same way and has the same neighbours.
load sense_column -silent
box 0 0 0 0

# the row's origin, not its lower-left corner, goes to (x, y)
proc place {cell id x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $id
}

proc port_on {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label_on $name $layer $x0 $y0 $x1 $y1
    port make
}

for {set row -1} {$row <= $rows} {incr row} {
    place sense_column_row xrow_[expr {$row + 1}] 0 [expr {$row * $pitch_y}]
}

set ml_x [xs 97]
set wl_left [expr {[xs -5] + 0.36}]
set wl_right [expr {[xs 99] - 0.36}]
set match_y [dict get $track_y [dict get $track_of match]]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]

    # core's row ports at the right edge, word line and flag at the left edge
    rect m5 [expr {$ml_x - 0.36}] [expr {$y + 0.015}] $right [expr {$y + 0.225}]
    port_on ml\[$row\] m5 [expr {$right - 0.6}] [expr {$y + 0.015}] $right [expr {$y + 0.225}]
    rect m3 $wl_right [expr {$y + 1.985}] $right [expr {$y + 2.285}]
    port_on wl\[$row\] m3 [expr {$right - 0.6}] [expr {$y + 1.985}] $right [expr {$y + 2.285}]
    rect m3 $left [expr {$y + 1.985}] $wl_left [expr {$y + 2.285}]
    port_on wl\[$row\] m3 $left [expr {$y + 1.985}] [expr {$left + 0.6}] [expr {$y + 2.285}]
    rect m3 $left [expr {$y + $match_y - 0.1}] [xs 0] [expr {$y + $match_y + 0.1}]
    port_on match\[$row\] m3 $left [expr {$y + $match_y - 0.1}] [expr {$left + 0.6}] [expr {$y + $match_y + 0.1}]

    # nets that the macro benches probe or set
    foreach {name slot} {sense 62 v 81 vb 85} {
        set x [xs $slot]
        set ty [expr {$y + [dict get $track_y [dict get $track_of $name]]}]
        set instance [expr {$name eq "sense" ? "xsa" : "xva"}]
        rect m3 [expr {$x - 0.36}] [expr {$ty - 0.1}] [expr {$x + 0.36}] [expr {$ty + 0.1}]
        label_on $instance\[$row\]_$name m3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    }
}

# dummy rows: the valid bit's word line is tied to vss at the vss strap
proc via4_padded {x y} {
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m5 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    via v4 $x $y
}

foreach row {-1 16} {
    via4_padded [xs -1] [expr {$row * $pitch_y + 2.135}]
}

# se and clr each have two straps, joined on Metal5 across the top dummy row
set top_row [expr {$rows * $pitch_y}]
foreach {from to offset} {23 62 1.05 13 84 2.85} {
    set ty [expr {$top_row + $offset}]
    rect m5 [expr {[xs $from] - 0.15}] [expr {$ty - 0.15}] [expr {[xs $to] + 0.15}] [expr {$ty + 0.15}]
    via4_padded [xs $from] $ty
    via4_padded [xs $to] $ty
}

# strap ports at the top edge
set height [expr {($rows + 1) * $pitch_y}]
foreach {name slot} {pre_b 69 se 23 clr 13 frst 15 sen 92 vddp 46 vdd 81 vss -1} {
    set x [xs $slot]
    port_on $name m4 [expr {$x - 0.15}] [expr {$height - 0.5}] [expr {$x + 0.15}] $height
}

save sense_column
gds write sense_column.gds
quit -noprompt
