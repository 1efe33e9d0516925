# Hold core layout

source [file join [file dirname [info script]] common.tcl]

# Follower pair
proc draw_hold_pair {} {
    begin_cell hold_pair

    # The deep n-well's ring clears the nmos guard ring by 1.5, and the nmos stands 11
    # right of the pmos so the deep n-well stays 4.5 from the pmos well.
    set offset 11
    set nrow [list gap $offset {xmn 20 1 sens_p vg vdd sens_p}]
    set prow {{xmp 20 1 sens_p vg vss sens_p}}
    lassign [bank 1 0 0 $nrow $prow {vss} 1.0] yn yp ytop

    # isolated p-well for the nmos
    set x2 [isolated_nmos $offset $yn 20 1 1:n]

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

draw_cells {draw_hold_pair draw_cross_comp draw_hold_ota}
