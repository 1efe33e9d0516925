# Crossing kick layout

source [file join [file dirname [info script]] common.tcl]

# Take a net's stubs over to the other half of a bank and drop its track there. The
# devices must have no row across the channel from them.
proc move_stubs {net from to} {
    global stubs tracks
    set moved {}
    foreach s $stubs {
        lassign $s n x y half
        if {$n eq $net && $half eq $from} {set half $to}
        lappend moved [list $n $x $y $half]
    }
    set stubs $moved
    dict unset tracks $from $net
}

# Via from a track up to metal4 at x, with the track run out to x from its nearest stub
proc track_via {half net x} {
    global tracks stubs
    set yt [dict get $tracks $half $net]
    set near {}
    foreach s $stubs {
        lassign $s n xs y h
        if {$n eq $net && $h eq $half && ($near eq "" || abs($xs - $x) < abs($near - $x))} {
            set near $xs
        }
    }
    if {$near eq ""} {error "no stub of $net in $half"}
    rect metal3 [expr {min($x, $near) - 0.2}] [expr {$yt - 0.17}] [expr {max($x, $near) + 0.2}] [expr {$yt + 0.17}]
    via3_at $x $yt
    return $yt
}

# Vertical metal4 line, at least 0.8 from any other line beside it
proc metal4_line {x y1 y2} {
    global lines
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    foreach other $lines {
        lassign $other xo lo_o hi_o
        if {abs($xo - $x) < 0.8 && $lo < $hi_o && $lo_o < $hi} {
            error "metal4 line at $x meets the one at $xo"
        }
    }
    lappend lines [list $x $lo $hi]
    rect metal4 [expr {$x - 0.2}] $lo [expr {$x + 0.2}] $hi
}

# Square MIM capacitor with its bottom plate's lower left at x y, its top plate and the
# bottom plate's metal4 strip joined to their tracks. side 1 is a capacitor above the
# banks, -1 one below them. Returns the bottom plate's right edge.
proc mim {name w x y side top_half top_net bottom_half bottom_net} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    set wmax [expr {max(30, $w)}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w wmax $wmax lmax $wmax

    # lines into the top plate and the strip, from the edge facing the banks
    set xt [expr {$x + 1.0}]
    set xb [expr {$x + $w + 1.6}]
    if {$side > 0} {
        set yin_t [expr {$y + 1.0}]
        set yin_b [expr {$y + 0.6}]
    } else {
        set yin_t [expr {$y + $w - 0.6}]
        set yin_b [expr {$y + $w - 0.2}]
    }
    metal4_line $xt [track_via $top_half $top_net $xt] $yin_t
    metal4_line $xb [track_via $bottom_half $bottom_net $xb] $yin_b
    return [expr {$x + $w + 1.86}]
}

proc draw_crossing_kick {} {
    global lines placed
    set lines {}
    begin_cell crossing_kick

    # Window, delay, squarers, selection and release filter
    set nrow1 {
        {xmnbl 2 2 vss nbl nbl vss}
        {xmbpl 2 4 vss ib pbl -}
        {xmdnl 1 8 vss ib tdn -}
        {xmdn 1 0.5 tdn ch td -}
        {xsd_nl 4 1 vss nbl sd_n -}
        {xsd_n 1 0.5 sd_n td sd_a -}
        {xsd_kn 1 0.5 sd_kn chd_b sd_a -}
        {xsd_knl 1 2 vss nbl sd_kn -}
        {xsd_on 1 2 vss sd_a chd_b -}
        {xid_n 1 2 vss chd_b chd -}
        {xw_na 1 0.5 chd_b ch wx -}
        {xw_nb 1 0.5 chd ch_b wx -}
        {xiw1_n 1 2 vss wx window_b -}
        {xiw2_n 1 2 vss window_b window -}
        {xsn_nl 2 2 vss nbl sn_n -}
        {xsn_n 1 0.5 sn_n gn gn_b -}
        {xsn_on 1 2 vss gn_b gn_s -}
        {xsp_nl 4 1 vss nbl sp_n -}
        {xsp_n 1 0.5 sp_n gp gp_b -}
        {xg_na 1 0.5 gn_s ch gate -}
        {xg_nb 1 0.5 gp_b ch_b gate -}
        {xf_na 1 0.5 d_b ch fired -}
        {xf_nb 1 0.5 d ch_b fired -}
        {xif_n 1 2 vss fired fired_b -}
        {xif_w 1 2 vss window fired_b -}
        {xifd_n 1 2 vss fired_b fired_d -}
        {xife_n 1 2 vss fired_d fired_e -}
        {xil_n 1 2 vss lnd lnd_b -}
    }
    set prow1 {
        {xmpbl 1 2 vdd pbl pbl vdd}
        {xmbnl 4 4 vdd pb nbl -}
        {xmdp 1 0.5 tdp1 ch td -}
        {xsd_pl 1 2 vdd pbl sd_p -}
        {xsd_p 1 0.5 sd_p td sd_a -}
        {xsd_kp 1 0.5 sd_kp chd_b sd_a -}
        {xsd_kpl 1 4 vdd pbl sd_kp -}
        {xsd_op 1 2 vdd sd_a chd_b -}
        {xid_p 1 2 vdd chd_b chd -}
        {xw_pa 1 0.5 chd_b ch_b wx -}
        {xw_pb 1 0.5 chd ch wx -}
        {xiw1_p 1 2 vdd wx window_b -}
        {xiw2_p 1 2 vdd window_b window -}
        {xsn_pl 4 2 vdd pbl sn_p -}
        {xsn_p 1 0.5 sn_p gn gn_b -}
        {xsn_op 1 2 vdd gn_b gn_s -}
        {xsp_pl 1 2 vdd pbl sp_p -}
        {xsp_p 1 0.5 sp_p gp gp_b -}
        {xg_pa 1 0.5 gn_s ch_b gate -}
        {xg_pb 1 0.5 gp_b ch gate -}
        {xf_pa 1 0.5 d_b ch_b fired -}
        {xf_pb 1 0.5 d ch fired -}
        {xif_l 1 4 vdd pbl if_p -}
        {xif_p 1 2 if_p fired fired_b -}
        {xifd_p 1 2 vdd fired_b fired_d -}
        {xife_p 1 2 vdd fired_d fired_e -}
        {xil_p 1 2 vdd lnd lnd_b -}
    }

    # Run and done latches, kick drive and threshold switch
    set nrow2 {
        {xrf_ln 2 2 vss nbl rf_n vss}
        {xrf_n 1 2 rf_n run run_k -}
        {xru_r 1 0.5 vss window run_k -}
        {xrk_n 1 2 vss run_k run -}
        {xsr_n4 1 2 vss window_b sr_3 -}
        {xsr_n3 1 2 sr_3 gate sr_2 -}
        {xsr_n2 1 2 sr_2 fired_d sr_1 -}
        {xsr_n1 1 2 sr_1 done_k set_b -}
        {xdo_r3 1 0.5 vss fired_e do_2 -}
        {xdo_r2 1 0.5 do_2 window_b do_1 -}
        {xdo_r1 1 0.5 do_1 run done -}
        {xdf_ln 2 2 vss nbl df_n -}
        {xdf_n 1 2 df_n done_k done -}
        {xdk_n 1 2 vss done done_k -}
        {xkd_n3 1 2 vss ch kd_2 -}
        {xkd_n2 1 2 kd_2 done_k kd_1 -}
        {xkd_n1 1 2 kd_1 run_k dn_b -}
        {xid_dn 1 2 vss dn_b dn -}
        {xku_n1 1 2 vss run up -}
        {xku_n2 1 2 vss done up -}
        {xku_n3 1 2 vss ch up -}
        {xiu_n 1 2 vss up up_b -}
        {xs_ln 2 2 vss nbl s_n -}
        {xs_n 1 2 s_n chd_b sink_on -}
        {xis_n 1 2 vss sink_on sink_off -}
    }
    set prow2 {
        {xrf_lp 1 2 vdd pbl rf_p vdd}
        {xrf_p 1 2 rf_p run run_k -}
        {xru_s 1 0.5 vdd set_b run_k -}
        {xrk_p 1 2 vdd run_k run -}
        {xsr_p4 1 2 vdd window_b set_b -}
        {xsr_p3 1 2 vdd gate set_b -}
        {xsr_p2 1 2 vdd fired_d set_b -}
        {xsr_p1 1 2 vdd done_k set_b -}
        {xds_w 1 0.5 vdd window_b done -}
        {xds_r 1 0.5 vdd run ds_1 -}
        {xds_d 1 0.5 ds_1 lnd_b done -}
        {xds_u 1 0.5 ds_1 lnu done -}
        {xds_f 1 0.5 ds_1 fired_d done -}
        {xdf_lp 1 2 vdd pbl df_p -}
        {xdf_p 1 2 df_p done_k done -}
        {xdk_p 1 2 vdd done done_k -}
        {xkd_p3 1 2 vdd ch dn_b -}
        {xkd_p2 1 2 vdd done_k dn_b -}
        {xkd_p1 1 2 vdd run_k dn_b -}
        {xid_dp 1 2 vdd dn_b dn -}
        {xku_p1 1 2 vdd run ku_1 -}
        {xku_p2 1 2 ku_1 done ku_2 -}
        {xku_p3 1 2 ku_2 ch up -}
        {xiu_p 1 2 vdd up up_b -}
        {xs_lp 1 2 vdd pbl s_p -}
        {xs_p 1 2 s_p chd_b sink_on -}
        {xis_p 1 2 vdd sink_on sink_off -}
    }

    # Follower replicas sized and welled like their followers, and landing copies beside
    # their landing devices. An nmos whose body is not vss gets an isolated p-well on its
    # body, and such a pmos an n-well of its own.
    set nrow3 {
        {xmgpl 2 4 vss ib gp vss}
        {xmcds 1 18 vss ib vld -}
        {xmcdt1 1 12 mcdt ib vld -}
        {xmcdt2 1 0.5 vss test_h mcdt -}
        {xmldn 1 1 vss kl lnd -}
        {xmlun 2 2 vss nbl lnu -}
        {xmkds 2 0.5 kd dn kl -}
        gap 4.0
        {xmcu1 20 1 vref lu1 lu1 vref}
        gap 11.0
        {xmcu2 4 1 lu1 vlu vlu lu1}
        gap 11.0
        {xmkul 4 1 vg vlu klu vg}
        gap 11.0
        {xmgn 20 1 vref vg gn vref}
    }
    set prow3 {
        {xmgnl 4 4 vdd pb gn vdd}
        {xmcus 1 16 vdd pb vlu -}
        {xmcut1 1 16 vdd pb mcut -}
        {xmcut2 1 0.5 mcut test_hb vlu -}
        {xmldp 1 2 vdd pbl lnd -}
        {xmlup 1 1 vdd klu lnu -}
        gap 2.7
        {xmcd1 20 1 vref ld1 ld1 vref}
        gap 2.7
        {xmcd2 4 1 ld1 vld vld ld1}
        gap 2.7
        {xmkdl 4 1 vg vld kl vg}
        gap 2.7
        {xmgp 20 1 vref vg gp vref}
    }

    # Kick sources in 18 and 24 um units, and delay limiters
    set nrow4 {
        {xmkdt1a 18 4 vss ib kdt vss}
        {xmkd 18 4 vss ib kd -}
        {xmkdt1b 18 4 vss ib kdt -}
        {xmkdt1c 18 4 vss ib kdt -}
        {xmkdt 4 0.5 kdt test_h kd -}
        {xmbp 2 4 vss ib pb -}
    }
    set prow4 {
        {xmkut1a 24 4 vdd pb kut vdd}
        {xmkut1b 24 4 vdd pb kut -}
        {xmkut1c 24 4 vdd pb kut -}
        {xmkua 24 4 vdd pb ku -}
        {xmkub 24 4 vdd pb ku -}
        {xmkut1d 24 4 vdd pb kut -}
        {xmkut1e 24 4 vdd pb kut -}
        {xmkut1f 24 4 vdd pb kut -}
        {xmkut 8 0.5 kut test_hb ku -}
        {xmkus 4 0.5 ku up_b klu -}
        {xmdpl2 1 20 vdd pb tdp2 -}
        {xmdpl1 1 20 tdp2 pb tdp1 -}
    }

    # Bias diodes around the threshold units on one centroid, then the threshold switches
    # and the comparator. The devices on cmp, isns and hg stand past the pmos row's end
    # and take those nets on the pmos half, so that each gets one track. Beside the
    # window's tracks, hg took 7 fF that moved the falling half's threshold by 14 nA (ff_hot).
    set nrow5 {
        {xmb1 2 4 vss ib ib vss}
        {xmb2 2 4 vss ib ib -}
        {xmta 2 20 vss ib ta -}
        {xmb3 2 4 vss ib ib -}
        {xmtt 1.6 20 vss ib tt -}
        {xmb4 2 4 vss ib ib -}
        {xmb5 2 4 vss ib ib -}
        {xmrn 2 4 vss ib rn -}
        {xmtts 1 0.5 tt test_h ta -}
        {xmtad 1 0.5 ta sink_off dump -}
        {xmdump 2 2 vss dump dump -}
        {xcc_3 1 2 vss ccm ccm -}
        {xcc_5 2 2 vss ccp ccm -}
        {xcc_6 2 2 vss ccm ccp -}
        {xcc_4 1 2 vss ccp ccp -}
        {xcc_7 4 2 vss ccp d -}
        {xdb_n 1 2 vss d d_b -}
        {xmtas 1 0.5 ta sink_on cmp -}
        {xmrns 1 0.5 rn up cmp -}
        {xmo 2 8 vss isns cmp -}
        {xmd 2 8 vss isns isns -}
        {xmsn 0.42 0.5 hg window cmp -}
    }

    # Memory stack, p unit, comparator pair, switch, release source and isns sources,
    # ordered so that hg's and cmp's tracks lie beside vdd's and the bias lines
    set prow5 {
        {xmm1 1 16 mm hg vdd vdd}
        {xmm2 1 16 cmp hg mm -}
        {xmpb 4 4 vdd pb pb -}
        {xcc_2 2 1 cct hg ccp -}
        {xcc_1 2 1 cct cmp ccm -}
        {xmsp 0.42 0.5 cmp window_b hg -}
        {xmrp 4 4 vdd pb rp -}
        {xmrps 1 0.5 rp dn_b cmp -}
        {xdb_p 1 2 vdd d d_b -}
        {xcc_8 1 2 vdd pbl d -}
        {xcc_t 1 2 vdd pbl cct -}
        {xmiba 4 4 vdd pb isns -}
        {xmibb 4 4 vdd pb isns -}
        {xmibc 4 4 vdd pb isns -}
        {xmibd 4 4 vdd pb isns -}
        {xmibe 4 4 vdd pb isns -}
    }

    # Draw the banks from the bottom. The replica bank stands 8 above the one below, so
    # that its deep n-wells keep 4.5 from that bank's pmos well.
    lassign [bank 1 0 0 $nrow1 $prow1] yn1 yp1 ytop1
    lassign [bank 2 0 [expr {$ytop1 + 2.0}] $nrow2 $prow2] yn2 yp2 ytop2
    lassign [bank 3 0 [expr {$ytop2 + 8.0}] $nrow3 $prow3 {vdd} 1.0] yn3 yp3 ytop3
    lassign [bank 4 0 [expr {$ytop3 + 2.0}] $nrow4 $prow4] yn4 yp4 ytop4
    lassign [bank 5 0 [expr {$ytop4 + 2.0}] $nrow5 $prow5] yn5 yp5 ytop5

    # Lift the memory switch's nets to the pmos half
    foreach net {cmp isns hg} {move_stubs $net 5:n 5:p}

    # Isolate the p-wells of the replicas, copies and landing device
    foreach {name w} {xmcu1 20 xmcu2 4 xmkul 4 xmgn 20} {
        isolated_nmos [dict get $placed $name] $yn3 $w 1 3:n
    }

    # Place the bias, landing and memory capacitors above the banks. The memory's stands
    # over hg's track, so that hg needs no run on metal3 to reach it.
    set ycap [expr {$ytop5 + 3.0}]
    set x 0
    set x [mim xcpb 15 $x $ycap 1 5:p pb 5:p vdd]
    set x [mim xcpbl 15 [expr {$x + 1.5}] $ycap 1 5:p pbl 5:p vdd]
    set x [mim xcib 15 [expr {$x + 1.5}] $ycap 1 5:n ib 5:n vss]
    set x [mim xcvld 20 [expr {$x + 1.5}] $ycap 1 3:n vld 5:n vss]
    set x [mim xchold 50 [expr {$x + 20.0}] $ycap 1 5:p hg 5:p vdd]
    set x [mim xcvlu 20 [expr {$x + 1.5}] $ycap 1 3:n vlu 5:n vss]

    # Place the delay, latch, filter and detector capacitors below the banks
    set x 0
    set ybelow -3.0
    set x [mim xctd 33 $x [expr {$ybelow - 33.4}] -1 1:n td 1:n vss]
    set x [mim xcnbl 15 [expr {$x + 1.5}] [expr {$ybelow - 15.4}] -1 1:n nbl 1:n vss]
    set x [mim xcfired 7 [expr {$x + 1.5}] [expr {$ybelow - 7.4}] -1 1:n fired_b 1:n vss]
    set x [mim xcrun 7 [expr {$x + 1.5}] [expr {$ybelow - 7.4}] -1 2:n run_k 1:n vss]
    set x [mim xcdone 7 [expr {$x + 1.5}] [expr {$ybelow - 7.4}] -1 2:n done 1:n vss]
    set x [mim xclnd 4 [expr {$x + 1.5}] [expr {$ybelow - 4.4}] -1 1:n lnd 1:n vss]
    set x [mim xclnu 4 [expr {$x + 1.5}] [expr {$ybelow - 4.4}] -1 2:p lnu 1:n vss]

    # Route, and label every port on its track
    route [expr {[rows_end] + 2.0}]
    port_label vdd 5:p 1
    port_label vss 5:n 2
    port_label vref 3:n 3
    port_label vg 3:n 4
    port_label ch 1:n 5
    port_label ch_b 1:n 6
    port_label test_h 5:n 7
    port_label test_hb 3:p 8
    port_label ib 5:n 9
    port_label isns 5:p 10
    finish_cell crossing_kick
}

draw_cells draw_crossing_kick
