# Hold core layout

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
        set cx [expr {$x + $hw}]
        set cy [expr {$ybot + $hh}]

        # Source and drain vias sit 0.1 outward of their strips and 0.5 in from the
        # channel end, so the stubs of a 0.5 um gate keep metal2 spacing and clear the
        # gate contact.
        set xs [expr {$l / 2.0 + 0.245}]
        set ysd [expr {$cy + $side * ($w / 2.0 - 0.5)}]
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
    global stubs tracks row_end reach
    set stubs {}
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
    puts "core.tcl: wrote $out_dir/$name.gds"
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

# Follower pair
proc draw_hold_pair {} {
    begin_cell hold_pair

    # The deep n-well reaches 2.53 past the nmos outline, so its n-well ring clears the
    # nmos guard ring by 1.5, and the nmos stands 11 right of the pmos so the deep
    # n-well stays 4.5 from the pmos well.
    set offset 11
    set margin_iso 2.53
    set nrow [list gap $offset {xmn 20 1 sens_p vg vdd sens_p}]
    set prow {{xmp 20 1 sens_p vg vss sens_p}}
    lassign [bank 1 0 0 $nrow $prow {vss} 1.0] yn yp ytop

    # isolated p-well for the nmos, its n-well ring on vdd
    set x1 [expr {$offset - $margin_iso}]
    set x2 [expr {$offset + 2 * [mos_half_width 1] + $margin_iso}]
    set y2 [expr {$yn + $margin_iso}]
    deep_nwell $x1 [expr {-$margin_iso}] $x2 $y2
    ring_tap [expr {$x1 + 0.315}] [expr {$y2 - 0.315}]
    stub vdd [expr {$x1 + 0.315}] [expr {$y2 - 0.315}] 1:n

    # substrate tap on vss between the wells
    sub_tap 6.0 $yn
    stub vss 6.0 $yn 1:n

    route [expr {$x2 + 1.5}]
    port_label vdd 1:n 1
    port_label vss 1:n 2
    port_label vg 1:n 3
    port_label sens_p 1:n 4
    finish_cell hold_pair
}

# Crossing comparator
proc draw_cross_comp {} {
    begin_cell cross_comp

    set nrow {
        {xcb 10 4 vss ib ib vss}
        {xct 10 4 vss ib ctail -}
        {xc1 4 1 ctail vg a -}
        {xc2 4 1 ctail vref b -}
        {xc9 1 1 vss o1 o1 -}
        {xc10 1 1 vss o1 out -}
        {xc11n 1 0.5 vss out xflag_b -}
        {xc12n 1 0.5 vss xflag_b xflag -}
    }
    set prow {
        {xc7 2 1 vdd a o1 vdd}
        {xc5 6 1 vdd b a -}
        {xc3 2 1 vdd a a -}
        {xc4 2 1 vdd b b -}
        {xc6 6 1 vdd a b -}
        {xc8 2 1 vdd b out -}
        {xc11p 2 0.5 vdd out xflag_b -}
        {xc12p 2 0.5 vdd xflag_b xflag -}
    }
    bank 1 0 0 $nrow $prow
    route [expr {[rows_end] + 2.0}]
    port_label vdd 1:p 1
    port_label vss 1:n 2
    port_label vg 1:n 3
    port_label vref 1:n 4
    port_label ib 1:n 5
    port_label xflag 1:n 6
    port_label xflag_b 1:n 7
    finish_cell cross_comp
}

# Hold OTA
proc draw_hold_ota {} {
    begin_cell hold_ota

    # bias, folding sinks and cascodes; sinks in the ib mirror as f1 f2 f2 f1
    set nrow1 {
        {xmb1 2 4 vss ib ib vss}
        {xmf1a 2 4 vss ib f1 -}
        {xmf2a 2 4 vss ib f2 -}
        {xmb2 2 4 vss ib ib -}
        {xmbt 2 4 vss ib pb -}
        {xmb3 2 4 vss ib ib -}
        {xncp 2 4 vss ib vcp -}
        {xmb4 2 4 vss ib ib -}
        {xmf2b 2 4 vss ib f2 -}
        {xmf1b 2 4 vss ib f1 -}
        {xmb5 2 4 vss ib ib -}
        {xbcn2 1 20 vss vcn bcn -}
        {xbcn1 1 20 bcn vcn vcn -}
        {xmc1 8 1 f1 vcn p1 -}
        {xmc2 8 1 f2 vcn p2 -}
    }

    # Input pair in its own well on tail, units as A B B A B A A B between dummies.
    # The dummies have every terminal on tail, so they carry nothing and netgen drops
    # them as shorted devices. The gap keeps 2 um between the two n-wells.
    set prow1 {
        {xpb 4 4 vdd pb pb vdd}
        {xpcn 4 4 vdd pb vcn -}
        {xptail 4 4 vdd pb tail -}
        {xbcp2 1 20 vdd vcp bcp -}
        {xbcp1 1 20 bcp vcp vcp -}
        gap 2.7
        {xdummy1 4 2 tail tail tail tail}
        {xin1a 4 2 tail vref f1 -}
        {xin2a 4 2 tail sens_p f2 -}
        {xin2b 4 2 tail sens_p f2 -}
        {xin1b 4 2 tail vref f1 -}
        {xin2c 4 2 tail sens_p f2 -}
        {xin1c 4 2 tail vref f1 -}
        {xin1d 4 2 tail vref f1 -}
        {xin2d 4 2 tail sens_p f2 -}
        {xdummy2 4 2 tail tail tail -}
    }

    # nd mirror with its sense copies, then the n cascodes
    set nrow2 {
        {xmsda 1 4 vss nd sn vss}
        {xmsdb 1 4 vss nd sn -}
        {xmd 1 4 vss nd sd -}
        {xmsdc 1 4 vss nd sn -}
        {xmsdd 1 4 vss nd sn -}
        {xmsde 1 4 vss nd sn -}
        {xmsdf 1 4 vss nd sn -}
        {xmo 1 4 vss nd so -}
        {xmsdg 1 4 vss nd sn -}
        {xmsdh 1 4 vss nd sn -}
        {xmdc 2 1 sd vcn nd -}
        {xmoc 2 1 so vcn vg -}
        {xmsdca 4 2 sn vcn isns -}
        {xmsdcb 4 2 sn vcn isns -}
        {xmsdcc 4 2 sn vcn isns -}
        {xmsdcd 4 2 sn vcn isns -}
        {xmsdce 4 2 sn vcn isns -}
        {xmsdcf 4 2 sn vcn isns -}
        {xmsdcg 4 2 sn vcn isns -}
        {xmsdch 4 2 sn vcn isns -}
    }

    # p1 and p2 mirrors interdigitated, then the p cascodes
    set prow2 {
        {xmsua 2 4 vdd p1 su vdd}
        {xmsub 2 4 vdd p1 su -}
        {xmt1a 2 4 vdd p1 t1 -}
        {xmt2a 2 4 vdd p2 t2 -}
        {xmsuc 2 4 vdd p1 su -}
        {xmsud 2 4 vdd p1 su -}
        {xmu 2 4 vdd p1 tu -}
        {xmr 2 4 vdd p2 tr -}
        {xmsue 2 4 vdd p1 su -}
        {xmsuf 2 4 vdd p1 su -}
        {xmt2b 2 4 vdd p2 t2 -}
        {xmt1b 2 4 vdd p1 t1 -}
        {xmsug 2 4 vdd p1 su -}
        {xmsuh 2 4 vdd p1 su -}
        {xmtc1a 2 1 t1 vcp p1 -}
        {xmtc2a 2 1 t2 vcp p2 -}
        {xmuc 2 1 tu vcp vg -}
        {xmrc 2 1 tr vcp nd -}
        {xmtc2b 2 1 t2 vcp p2 -}
        {xmtc1b 2 1 t1 vcp p1 -}
        {xmsuca 4 2 su vcp isns -}
        {xmsucb 4 2 su vcp isns -}
        {xmsucc 4 2 su vcp isns -}
        {xmsucd 4 2 su vcp isns -}
        {xmsuce 4 2 su vcp isns -}
        {xmsucf 4 2 su vcp isns -}
        {xmsucg 4 2 su vcp isns -}
        {xmsuch 4 2 su vcp isns -}
    }

    # two banks, 2 um apart
    lassign [bank 1 0 0 $nrow1 $prow1] yn1 yp1 ytop1
    lassign [bank 2 0 [expr {$ytop1 + 2.0}] $nrow2 $prow2] yn2 yp2 ytop2

    # Integrating capacitor right of the jumpers. The generator limits a plate to 30 um,
    # so its limits are raised to keep the schematic's single 60 x 60 device.
    set xjump [expr {[rows_end] + 2.0}]
    set xcap [expr {[route_plan $xjump] + 5.0}]
    set ycap 0
    box [on_grid $xcap]um [on_grid $ycap]um [on_grid $xcap]um [on_grid $ycap]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcvg w 60 l 60 wmax 60 lmax 60

    # plate centre and the bottom plate's metal4 strip, as the generator draws them
    set cx [expr {$xcap + 30.93}]
    set cy [expr {$ycap + 30.2}]

    # top plate to vg on metal4
    set yvg [reach_track 2:n vg [expr {$xcap - 1.8}]]
    via3_at [expr {$xcap - 1.8}] $yvg
    rect metal4 [expr {$xcap - 2.0}] [expr {$yvg - 0.5}] [expr {$cx - 25.0}] [expr {$yvg + 0.5}]

    # bottom plate to vss around the top edge
    set yvss [reach_track 2:n vss [expr {$xcap - 3.0}]]
    via3_at [expr {$xcap - 3.0}] $yvss
    set ytopw [expr {$cy + 31.5}]
    rect metal4 [expr {$cx + 30.43}] [expr {$cy + 29.0}] [expr {$cx + 30.91}] [expr {$ytopw + 0.5}]
    rect metal4 [expr {$xcap - 3.5}] $ytopw [expr {$cx + 30.91}] [expr {$ytopw + 0.5}]
    rect metal4 [expr {$xcap - 3.5}] [expr {$yvss - 0.2}] [expr {$xcap - 2.5}] [expr {$ytopw + 0.5}]

    route $xjump
    port_label vdd 1:p 1
    port_label vss 1:n 2
    port_label vref 1:p 3
    port_label sens_p 1:p 4
    port_label vg 2:n 5
    port_label ib 1:n 6
    port_label isns 2:n 7
    finish_cell hold_ota
}

# Draw every cell, and fail the run on any error
if {[catch {
    file mkdir $out_dir
    draw_hold_pair
    draw_cross_comp
    draw_hold_ota
} problem]} {
    puts stderr "core.tcl: $problem"
    exit 1
}
quit -noprompt
