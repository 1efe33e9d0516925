* Crossing kick

.subckt crossing_kick vdd vss vg ch ch_b xflag xflag_b test_h test_hb ib isns

* bias from ib
xkb ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2 $ 1 uA reference diode
xknp kpb ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4 ad=1.5 as=1.5 pd=6.2 ps=6.2 $ 250 nA to the pull-up diode
xkpb kpb kpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ pull-up mirror diode
xkn100 kp100 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 100 nA to the comparator loads
xkp100 kp100 kp100 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ load mirror diode
xkn20 kp20 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ about 20 nA for the threshold
xkp20 kp20 kp20 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ threshold mirror diode
xkp20b kn20 kp20 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 20 nA to the n threshold diode
xkn20d kn20 kn20 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ n threshold mirror diode

* threshold on isns, sign set by ch
* Source it on a rising half, so that only a pull-down excess trips, and sink it on a falling half.
xkths thp1 ch_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ on while ch is high
xkthp1 thp2 kp20 thp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ stacked for a small ratio
xkthp2 isns kp20 thp2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ stacked
xkthn2 isns kn20 thn2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ stacked
xkthn1 thn2 kn20 thn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ stacked
xkthns thn1 ch_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ on while ch is low

* current comparator on isns
xkpl y kp100 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 100 nA load
* Stack a diode under the trip device and its replica, so that isns trips near 1.6 V,
* where both sense copies in the OTA keep their output resistance.
xkt y isns ts vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ trips at vmid, small gate
xkts ts ts vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ level diode
xkpr vmid kp100 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 100 nA replica load
xkr vmid vmid rs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ replica sets vmid at the trip point
xkrs rs rs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ level diode
xkcu vmid isns isns vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ clamps isns above vmid, short swing
xkcl isns vmid vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ clamps isns below vmid
xkzp z y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ inverter
xkzn z y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ inverter

* delayed copy of ch for the enables
* Arm each half about 20 us after the ch edge. The threshold changes sign at the edge itself,
* and isns needs up to about 10 us to leave its old rest level, which would read as an excess.
xkcsp cs1 kp100 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 100 nA charge
xkcss chdb ch cs1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkcns chdb ch cs2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkcsn cs2 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 100 nA discharge
xkcc chdb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xkc1p chd chdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkc1n chd chdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkc2p chdb2 chd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkc2n chdb2 chd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* pull-down enable: ch high, xflag low, pull-down excess (y high)
xkd1p dnb chd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkd2p dnb xflag_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkd3p dnb y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkd1n dnb chd dn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xkd2n dn1 xflag_b dn2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xkd3n dn2 y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xkdip dn dnb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkdin dn dnb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* pull-up enable: ch low, xflag high, pull-up excess (z high)
xku1p upb chdb2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xku2p upb xflag vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xku3p upb z vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xku1n upb chdb2 un1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xku2n un1 xflag un2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xku3n un2 z vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* pull-down kick, two units, six more in test mode
xkds vg dn kd1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ kick switch
xkd1 kd1 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=3 as=3 pd=11.2 ps=11.2 $ 0.5 uA unit
xkd2 kd1 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=3 as=3 pd=11.2 ps=11.2 $ unit
xkdt kd1 test_h kd2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ test switch
xkd4 kd2 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=3 as=3 pd=11.2 ps=11.2 $ test unit
xkd5 kd2 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=3 as=3 pd=11.2 ps=11.2 $ test unit
xkd6 kd2 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=3 as=3 pd=11.2 ps=11.2 $ test unit
xkd7 kd2 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=3 as=3 pd=11.2 ps=11.2 $ test unit
xkd8 kd2 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=3 as=3 pd=11.2 ps=11.2 $ test unit
xkd9 kd2 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=3 as=3 pd=11.2 ps=11.2 $ test unit

* pull-up kick, two units, six more in test mode
xkus vg upb ku1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ kick switch
xku1 ku1 kpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ unit, about 0.7 uA
xku2 ku1 kpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ unit
xkut ku1 test_hb ku2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ test switch
xku4 ku2 kpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ test unit
xku5 ku2 kpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ test unit
xku6 ku2 kpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ test unit
xku7 ku2 kpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ test unit
xku8 ku2 kpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ test unit
xku9 ku2 kpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ test unit

cw_kpb kpb vss 5f
cw_kp100 kp100 vss 5f
cw_kp20 kp20 vss 5f
cw_kn20 kn20 vss 5f
cw_thp1 thp1 vss 5f
cw_thp2 thp2 vss 5f
cw_thn1 thn1 vss 5f
cw_thn2 thn2 vss 5f
cw_y y vss 5f
cw_z z vss 5f
cw_vmid vmid vss 5f
cw_ts ts vss 5f
cw_rs rs vss 5f
cw_cs1 cs1 vss 5f
cw_cs2 cs2 vss 5f
cw_chdb chdb vss 5f
cw_chd chd vss 5f
cw_chdb2 chdb2 vss 5f
cw_dnb dnb vss 5f
cw_dn dn vss 5f
cw_dn1 dn1 vss 5f
cw_dn2 dn2 vss 5f
cw_upb upb vss 5f
cw_un1 un1 vss 5f
cw_un2 un2 vss 5f
cw_kd1 kd1 vss 10f
cw_kd2 kd2 vss 10f
cw_ku1 ku1 vss 10f
cw_ku2 ku2 vss 10f
.ends
