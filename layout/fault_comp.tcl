# Fault comparator layout

source [file join [file dirname [info script]] common.tcl]

# Give the first device of a row list its body tap
proc with_tap {entries net} {
    set first [lreplace [lindex $entries 0] 6 6 $net]
    return [lreplace $entries 0 0 $first]
}

# List a twelve-unit divider as rows a and b, each with six diode units and six
# stack units in common centroid. The stack runs from out down to vss.
proc divider_rows {side bias out} {
    set diodes {}
    set stack {}
    for {set k 1} {$k <= 12} {incr k} {
        if {$k == 1} {set drain $out} else {set drain mns${side}_[expr {$k - 1}]}
        if {$k == 12} {set source vss} else {set source mns${side}_$k}
        lappend diodes [list xmnd$side$k 4 4 vss $bias $bias -]
        lappend stack [list xmns$side$k 4 4 $source $bias $drain -]
    }
    set row_a [common_centroid [lrange $diodes 0 5] [lrange $stack 0 5]]
    set row_b [common_centroid [lrange $diodes 6 11] [lrange $stack 6 11]]
    return [list [with_tap $row_a vss] [with_tap $row_b vss]]
}

# List one comparator's tail and sink units in common centroid, then its input pair
# as A B B A in half-width units
proc comparator_row {side bias gate_a gate_o1} {
    set tails {}
    set sinks {}
    for {set k 1} {$k <= 6} {incr k} {
        lappend tails [list xmnt$side$k 4 4 vss $bias tail$side -]
        lappend sinks [list xmnk$side$k 4 4 vss $bias o2$side -]
    }
    set entries [common_centroid $tails $sinks]
    if {$side eq "n"} {set pair {xmin1 xmin2}} else {set pair {xmip1 xmip2}}
    lassign $pair first second
    set inputs_a [list [list ${first}a 5 3 tail$side $gate_a a$side -] \
        [list ${first}b 5 3 tail$side $gate_a a$side -]]
    set inputs_b [list [list ${second}a 5 3 tail$side $gate_o1 o1$side -] \
        [list ${second}b 5 3 tail$side $gate_o1 o1$side -]]
    return [concat $entries [common_centroid $inputs_a $inputs_b]]
}

# List one comparator's mirror loads and second-stage sources
proc load_row {side} {
    return [list \
        [list xml${side}1 4 12 vdd a$side a$side -] \
        [list xml${side}2 4 12 vdd a$side o1$side -] \
        [list xms${side}1 4 12 vdd o1$side o2$side -] \
        [list xms${side}2 4 12 vdd o1$side o2$side -]]
}

# List the Schmitt trigger and inverter that regenerate one verdict
proc regen_nmos {side out} {
    return [list \
        [list xmsd${side}n1 1 0.5 vss o2$side dsn_$side -] \
        [list xmsd${side}n2 1 0.5 dsn_$side o2$side db_$side -] \
        [list xmsd${side}nf 1 0.5 dsn_$side db_$side vdd -] \
        [list xmid${side}n 1 0.5 vss db_$side $out -]]
}

proc regen_pmos {side out} {
    return [list \
        [list xmsd${side}p1 2 0.5 vdd o2$side dsp_$side -] \
        [list xmsd${side}p2 2 0.5 dsp_$side o2$side db_$side -] \
        [list xmsd${side}pf 1 0.5 dsp_$side db_$side vss -] \
        [list xmid${side}p 2 0.5 vdd db_$side $out -]]
}

# Draw both fault comparators
proc draw_fault_comp {} {
    begin_cell fault_comp

    # Draw the replicas as hold_pair draws its followers: 20/1, source left, bodies on
    # sens_p. Each lifting follower has its own well on its source. The deep n-wells
    # stand 6.7 apart, and the pmos wells 2.5 apart.
    set start_n 3.0
    set gap_iso 11.0
    set x_mrn $start_n
    set x_mfn [expr {$x_mrn + 2 * [mos_half_width 1] + 0.8 + $gap_iso}]
    lassign [divider_rows n ib_n pith] divider_na divider_nb
    set nrow1 [concat [list gap $start_n {xmrn 20 1 sens_p ven dn sens_p} \
        gap $gap_iso {xmfn 8 1 ven dn vdd ven} gap 4.0] $divider_na]
    set prow1 [concat {
        {xmrp 20 1 sens_p vep dp sens_p}
        gap 2.7
        {xmfp 8 1 vep dp vss vep}
        gap 2.7
        {xmpin 4 8 vdd pith pith vdd}
        {xmpon 4 8 vdd pith dn -}
        {xmpdp 4 4 vdd pbp pbp -}
        {xmpup 4 4 vdd pbp vep -}
    } [load_row n]]
    lassign [bank 1 0 0 $nrow1 $prow1 {} 1.0] yn1 yp1 ytop1

    # Isolate the p-wells of the nmos replica and its lifting follower
    isolated_nmos $x_mrn $yn1 20 1 1:n
    isolated_nmos $x_mfn $yn1 8 1 1:n

    # Place the rest of the N divider, its verdict's nmos, the P loads and both verdicts' pmos
    set nrow2 [concat $divider_nb [regen_nmos n fault_n]]
    set prow2 [with_tap [concat [load_row p] [regen_pmos n fault_n] [regen_pmos p fault_p]] vdd]
    lassign [bank 2 0 [expr {$ytop1 + 2.0}] $nrow2 $prow2] yn2 yp2 ytop2

    # Place comparator N with the bias of the nmos replica's follower
    set nrow3 [concat {{xmbn 4 4 vss ib_n ven vss}} [comparator_row n ib_n vg ven]]
    lassign [bank 3 0 [expr {$ytop2 + 2.0}] $nrow3 {}] yn3 yp3 ytop3

    # Place comparator P with the reference of the pmos replica's follower bias
    set nrow4 [concat {{xmnrp 4 4 vss ib_p pbp vss}} [comparator_row p ib_p vep vg]]
    lassign [bank 4 0 [expr {$ytop3 + 2.0}] $nrow4 {}] yn4 yp4 ytop4

    # Place the P divider and the P verdict's nmos
    lassign [divider_rows p ib_p dp] divider_pa divider_pb
    set nrow5 [concat $divider_pa [regen_nmos p fault_p]]
    lassign [bank 5 0 [expr {$ytop4 + 2.0}] $nrow5 {}] yn5 yp5 ytop5
    lassign [bank 6 0 [expr {$ytop5 + 2.0}] $divider_pb {}] yn6 yp6 ytop6

    # Route, and label every port on its track
    route [expr {[rows_end] + 2.0}]
    port_label vdd 1:p 1
    port_label vss 1:n 2
    port_label sens_p 1:n 3
    port_label vg 3:n 4
    port_label ib_n 1:n 5
    port_label ib_p 5:n 6
    port_label fault_n 2:n 7
    port_label fault_p 5:n 8
    finish_cell fault_comp
}

draw_cells draw_fault_comp
