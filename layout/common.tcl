# Shared layout procedures

set out_dir build/layout
set pitch 0.7
set margin 0.8

# Lengths are in microns, on the 5 nm grid
proc on_grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc centred {layer x y hw hh} {
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# Device outline, from the generator's geometry
proc mos_half_height {kind w} {
    if {$kind eq "n"} {return [expr {$w / 2.0 + 0.965}]}
    return [expr {$w / 2.0 + 1.01}]
}

proc mos_half_width {l} {
    return [expr {$l / 2.0 + 0.815}]
}

# Place one device with its outline's lower left at x y
proc place_mos {name kind w l x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::sky130_fd_pr__${kind}fet_g5v0d10v5 $name \
        w $w l $l nf 1 m 1 guard 1
}

# Via from metal1 to metal2 with its pads
proc via1_at {x y} {
    centred metal1 $x $y 0.13 0.16
    centred metal2 $x $y 0.13 0.16
    centred via1 $x $y 0.13 0.13
}

# Tap on a guard ring corner, from local interconnect up to metal2
proc ring_tap {x y} {
    centred mcon $x $y 0.085 0.085
    centred metal1 $x $y 0.175 0.145
    centred metal2 $x $y 0.16 0.13
    centred via1 $x $y 0.13 0.13
}

# Routing. Each device keeps its generator's guard ring and stands 0.8 from the next, so
# the n-wells of a pmos row merge and one tap serves the row. Every terminal rises on a
# metal2 stub to its net's metal3 track in the channel between an nmos row (below) and a
# pmos row (above). Tracks of one net in different channels are joined by metal2 jumpers
# right of the rows.

# Record a stub: net, x, y where it leaves the device, channel half it joins
proc stub {net x y half} {
    global stubs
    lappend stubs [list $net [on_grid $x] [on_grid $y] $half]
}

# Draw one row of devices. Entries: name w l left gate right tap, or "gap" and a width.
# side 1 is an nmos row hanging below y, side -1 a pmos row standing on y.
proc draw_row {kind side x0 y entries half} {
    global placed
    set x $x0
    set idx 0
    while {$idx < [llength $entries]} {
        set item [lindex $entries $idx]
        if {$item eq "gap"} {
            set x [expr {$x + [lindex $entries [expr {$idx + 1}]]}]
            incr idx 2
            continue
        }
        lassign $item name w l left gate right tap
        set hw [mos_half_width $l]
        set hh [mos_half_height $kind $w]
        if {$side > 0} {set ybot [expr {$y - 2 * $hh}]} else {set ybot $y}
        place_mos $name $kind $w $l $x $ybot
        dict set placed $name $x
        set cx [expr {$x + $hw}]
        set cy [expr {$ybot + $hh}]

        # Source and drain vias sit 0.1 outward of their strips and 0.5 in from the
        # channel end, so the stubs of a 0.5 um gate keep metal2 spacing and clear the
        # gate contact. Under 1 um of width they sit at the middle, because the generator
        # then contacts the gate at both ends.
        set xs [expr {$l / 2.0 + 0.245}]
        set ysd [expr {$cy + $side * max(0.0, $w / 2.0 - 0.5)}]
        if {$kind eq "n"} {set yb 0.275} else {set yb 0.32}
        set yg [expr {$cy + $side * ($w / 2.0 + $yb)}]
        via1_at [expr {$cx - $xs}] $ysd
        via1_at [expr {$cx + $xs}] $ysd
        via1_at $cx $yg
        stub $left [expr {$cx - $xs}] $ysd $half
        stub $right [expr {$cx + $xs}] $ysd $half
        stub $gate $cx $yg $half

        # body tap on the ring corner
        if {$tap ne "-"} {
            set yt [expr {$cy + $side * $hh}]
            ring_tap $x $yt
            stub $tap $x $yt $half
        }
        set x [expr {$x + 2 * $hw + 0.8}]
        incr idx
    }
    return $x
}

# Interleave two equal lists of row entries as A B B A A B B A ..., so that both
# share one centroid. The lists hold an even number of entries each.
proc common_centroid {a b} {
    set entries {}
    for {set idx 0} {$idx < [llength $a]} {incr idx 2} {
        lappend entries [lindex $a $idx] [lindex $b $idx]
        lappend entries [lindex $b [expr {$idx + 1}]] [lindex $a [expr {$idx + 1}]]
    }
    return $entries
}

# Nets that a row list will use
proc row_nets {entries} {
    set nets {}
    set idx 0
    while {$idx < [llength $entries]} {
        set item [lindex $entries $idx]
        if {$item eq "gap"} {incr idx 2; continue}
        lassign $item name w l left gate right tap
        foreach net [list $left $gate $right $tap] {
            if {$net ne "-" && [lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
        incr idx
    }
    return $nets
}

proc row_height {kind entries} {
    set hmax 0
    set idx 0
    while {$idx < [llength $entries]} {
        set item [lindex $entries $idx]
        if {$item eq "gap"} {incr idx 2; continue}
        set h [expr {2 * [mos_half_height $kind [lindex $item 1]]}]
        if {$h > $hmax} {set hmax $h}
        incr idx
    }
    return $hmax
}

# One bank from ybase up: an nmos row, a channel and a pmos row. extra_n names nets
# whose stubs the caller adds to the nmos half, and gap_n widens that half.
# Returns the nmos row top, the pmos row bottom and the bank top.
proc bank {id x0 ybase nrow prow {extra_n {}} {gap_n 0}} {
    global pitch margin tracks row_end
    set yn [expr {$ybase + [row_height n $nrow]}]
    set nnets [row_nets $nrow]
    foreach net $extra_n {if {[lsearch -exact $nnets $net] < 0} {lappend nnets $net}}
    set pnets [row_nets $prow]

    # track heights, nmos half first
    set y [expr {$yn + $margin + $gap_n}]
    foreach net $nnets {
        dict set tracks $id:n $net [on_grid $y]
        set y [expr {$y + $pitch}]
    }
    foreach net $pnets {
        dict set tracks $id:p $net [on_grid $y]
        set y [expr {$y + $pitch}]
    }
    set yp [expr {$y - $pitch + $margin}]

    # rows
    set xn [draw_row n 1 $x0 $yn $nrow $id:n]
    set xp [draw_row p -1 $x0 $yp $prow $id:p]
    set row_end [expr {max($row_end, $xn, $xp)}]
    return [list $yn $yp [expr {$yp + [row_height p $prow]}]]
}

# Stubs, tracks and jumpers
proc route {xjump} {
    global stubs tracks reach pitch
    set span [dict create]
    foreach s $stubs {
        lassign $s net x y half
        set yt [dict get $tracks $half $net]
        rect metal2 [expr {$x - 0.1}] [expr {min($y, $yt)}] [expr {$x + 0.1}] [expr {max($y, $yt)}]
        centred metal2 $x $yt 0.14 0.185
        centred via2 $x $yt 0.14 0.14
        dict lappend span $half:$net $x
    }

    # nets with more than one track get a jumper
    set count [dict create]
    dict for {half nets} $tracks {
        dict for {net yt} $nets {dict lappend count $net $yt}
    }
    set xj $xjump
    set jumps [dict create]
    dict for {net ys} $count {
        if {[llength $ys] > 1} {
            set y1 [tcl::mathfunc::min {*}$ys]
            set y2 [tcl::mathfunc::max {*}$ys]
            rect metal2 [expr {$xj - 0.1}] $y1 [expr {$xj + 0.1}] $y2
            foreach yt $ys {
                centred metal2 $xj $yt 0.14 0.185
                centred via2 $xj $yt 0.14 0.14
            }
            dict set jumps $net $xj
            set xj [expr {$xj + $pitch}]
        }
    }

    # tracks, at least 1 um long
    dict for {half nets} $tracks {
        dict for {net yt} $nets {
            set xs {}
            if {[dict exists $span $half:$net]} {set xs [dict get $span $half:$net]}
            if {[dict exists $jumps $net]} {lappend xs [dict get $jumps $net]}
            if {[dict exists $reach $half:$net]} {lappend xs [dict get $reach $half:$net]}
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            if {$x2 - $x1 < 1.0} {set x2 [expr {$x1 + 1.0}]}
            rect metal3 $x1 [expr {$yt - 0.17}] $x2 [expr {$yt + 0.17}]
        }
    }
    return $xj
}

# Right end of the jumpers that route will draw from x
proc route_plan {x} {
    global tracks pitch
    set count [dict create]
    dict for {half nets} $tracks {
        dict for {net yt} $nets {dict incr count $net}
    }
    dict for {net n} $count {
        if {$n > 1} {set x [expr {$x + $pitch}]}
    }
    return $x
}

# Stretch a track to x, for a wire that leaves it there
proc reach_track {half net x} {
    global reach tracks
    dict set reach $half:$net [on_grid $x]
    return [dict get $tracks $half $net]
}

# Via from a metal3 track up to metal4
proc via3_at {x y} {
    centred metal3 $x $y 0.19 0.17
    centred via3 $x $y 0.16 0.16
    centred metal4 $x $y 0.2 0.2
}

# Label a port on its track's left end
proc port_label {net half index} {
    global tracks stubs
    set yt [dict get $tracks $half $net]
    set xs {}
    foreach s $stubs {
        lassign $s n x y h
        if {$n eq $net && $h eq $half} {lappend xs $x}
    }
    set x [expr {[tcl::mathfunc::min {*}$xs]}]
    box [on_grid [expr {$x - 0.15}]]um [on_grid [expr {$yt - 0.15}]]um [on_grid [expr {$x + 0.15}]]um [on_grid [expr {$yt + 0.15}]]um
    label $net c metal3
    port make $index
    port use signal
    port class inout
}

# Right end of the rows drawn so far
proc rows_end {} {
    global row_end
    return $row_end
}

proc begin_cell {name} {
    global stubs tracks row_end reach placed
    set stubs {}
    set placed [dict create]
    set reach [dict create]
    set row_end 0
    set tracks [dict create]
    cellname create $name
    load $name
    select top cell
    edit
}

proc finish_cell {name} {
    global out_dir
    gds write $out_dir/$name.gds
    puts "layout: wrote $out_dir/$name.gds"
}

# Substrate tap, up to metal2
proc sub_tap {x y} {
    centred mvpsubdiff $x $y 0.25 0.25
    centred mvpsubdiffcont $x $y 0.085 0.085
    centred locali $x $y 0.165 0.165
    ring_tap $x $y
}

# Tap ring of diffusion, contacts and local interconnect on a centre line
proc tap_ring {diff contact x1 y1 x2 y2} {
    foreach {layer half trim} [list locali 0.085 -0.085 $contact 0.085 0.3 $diff 0.145 -0.145] {
        foreach y [list $y1 $y2] {
            rect $layer [expr {$x1 + $trim}] [expr {$y - $half}] [expr {$x2 - $trim}] [expr {$y + $half}]
        }
        foreach x [list $x1 $x2] {
            rect $layer [expr {$x - $half}] [expr {$y1 + $trim}] [expr {$x + $half}] [expr {$y2 - $trim}]
        }
    }
}

# Deep n-well with its n-well ring and tap ring, around an isolated p-well
proc deep_nwell {x1 y1 x2 y2} {
    rect dnwell $x1 $y1 $x2 $y2

    # n-well ring over the deep n-well's edge, 0.4 out and 1.03 in
    set xo1 [expr {$x1 - 0.4}]
    set yo1 [expr {$y1 - 0.4}]
    set xo2 [expr {$x2 + 0.4}]
    set yo2 [expr {$y2 + 0.4}]
    set xi1 [expr {$x1 + 1.03}]
    set yi1 [expr {$y1 + 1.03}]
    set xi2 [expr {$x2 - 1.03}]
    set yi2 [expr {$y2 - 1.03}]
    rect nwell $xo1 $yo1 $xo2 $yi1
    rect nwell $xo1 $yi2 $xo2 $yo2
    rect nwell $xo1 $yi1 $xi1 $yi2
    rect nwell $xi2 $yi1 $xo2 $yi2

    # tap ring on the n-well ring's centre line
    tap_ring mvnsubdiff mvnsubdiffcont [expr {$x1 + 0.315}] [expr {$y1 + 0.315}] \
        [expr {$x2 - 0.315}] [expr {$y2 - 0.315}]
}

# Draw an isolated p-well under one nmos of a row hanging below yn, its outline's left
# at x. The deep n-well reaches 2.53 past the outline, and its ring is tapped to vdd on
# the half's track. Returns the deep n-well's right edge.
proc isolated_nmos {x yn w l half} {
    set margin_iso 2.53
    set x1 [expr {$x - $margin_iso}]
    set x2 [expr {$x + 2 * [mos_half_width $l] + $margin_iso}]
    set y1 [expr {$yn - 2 * [mos_half_height n $w] - $margin_iso}]
    set y2 [expr {$yn + $margin_iso}]
    deep_nwell $x1 $y1 $x2 $y2
    ring_tap [expr {$x1 + 0.315}] [expr {$y2 - 0.315}]
    stub vdd [expr {$x1 + 0.315}] [expr {$y2 - 0.315}] $half
    return $x2
}

# Draw the cells, and fail the run on any error
proc draw_cells {procs} {
    global out_dir
    if {[catch {
        file mkdir $out_dir
        foreach draw $procs {$draw}
    } problem]} {
        puts stderr "layout: $problem"
        exit 1
    }
    quit -noprompt
}
