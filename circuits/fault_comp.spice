* Fault comparators, both polarities

.subckt fault_comp vdd vss sens_p vg ib_n ib_p fault_n fault_p

* Take the NMOS side bias in twelve units
xmndn1 ib_n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ unit, 83 nA each
xmndn2 ib_n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndn3 ib_n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndn4 ib_n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndn5 ib_n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndn6 ib_n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndn7 ib_n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndn8 ib_n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndn9 ib_n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndn10 ib_n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndn11 ib_n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndn12 ib_n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* Take the PMOS side bias in twelve units
xmndp1 ib_p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ unit, 83 nA each
xmndp2 ib_p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndp3 ib_p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndp4 ib_p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndp5 ib_p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndp6 ib_p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndp7 ib_p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndp8 ib_p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndp9 ib_p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndp10 ib_p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndp11 ib_p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmndp12 ib_p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* Divide by 144 with a stack of twelve units
xmnsn1 pith ib_n mnsn_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ each unit at 1/12 of the diode current
xmnsn2 mnsn_1 ib_n mnsn_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsn3 mnsn_2 ib_n mnsn_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsn4 mnsn_3 ib_n mnsn_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsn5 mnsn_4 ib_n mnsn_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsn6 mnsn_5 ib_n mnsn_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsn7 mnsn_6 ib_n mnsn_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsn8 mnsn_7 ib_n mnsn_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsn9 mnsn_8 ib_n mnsn_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsn10 mnsn_9 ib_n mnsn_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsn11 mnsn_10 ib_n mnsn_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsn12 mnsn_11 ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* Mirror Ith into the NMOS replica
xmpin pith pith vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ long, 7 nA in weak inversion
xmpon dn pith vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ matches mpin

* NMOS replica, drain lifted by a follower
* Lift the replica drain about one Vgs above VE_N so that its Vds and DIBL are close to the follower's.
* Source both replicas on SENS_P, as the followers are, so the hold OTA's offset cancels.
* With sources on VREF an offset of 30 to 39 mV took the 20 nA margin to -4 mV over mismatch.
xmrn dn ven sens_p sens_p sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ copy of the hold follower
xmfn vdd dn ven ven sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ isolated p-well, keeps the lift small
xmbn ven ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 83 nA follower bias

* Divide by 144 into the PMOS replica
xmnsp1 dp ib_p mnsp_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ each unit at 1/12 of the diode current
xmnsp2 mnsp_1 ib_p mnsp_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsp3 mnsp_2 ib_p mnsp_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsp4 mnsp_3 ib_p mnsp_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsp5 mnsp_4 ib_p mnsp_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsp6 mnsp_5 ib_p mnsp_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsp7 mnsp_6 ib_p mnsp_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsp8 mnsp_7 ib_p mnsp_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsp9 mnsp_8 ib_p mnsp_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsp10 mnsp_9 ib_p mnsp_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsp11 mnsp_10 ib_p mnsp_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsp12 mnsp_11 ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* PMOS replica, drain lowered by a follower
xmrp dp vep sens_p sens_p sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ copy of the hold follower
xmfp vss dp vep vep sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ own n-well
xmnrp pbp ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 83 nA reference
xmpdp pbp pbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpup vep pbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 83 nA follower bias

* Comparator N, VG below VE_N
xmntn1 tailn ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 0.5 uA tail
xmntn2 tailn ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmntn3 tailn ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmntn4 tailn ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmntn5 tailn ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmntn6 tailn ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmin1 an vg tailn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=3 ad=6 as=6 pd=21.2 ps=21.2 $ input pair, area for offset against VG load
xmin2 o1n ven tailn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=3 ad=6 as=6 pd=21.2 ps=21.2
xmln1 an an vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=12 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ long load, low gm against the pair
xmln2 o1n an vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=12 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsn1 o2n o1n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=12 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ two load units, zero systematic offset
xmsn2 o2n o1n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=12 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnkn1 o2n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 0.5 uA, equals the tail
xmnkn2 o2n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnkn3 o2n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnkn4 o2n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnkn5 o2n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnkn6 o2n ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* Comparator P, VG above VE_P
xmntp1 tailp ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 0.5 uA tail
xmntp2 tailp ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmntp3 tailp ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmntp4 tailp ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmntp5 tailp ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmntp6 tailp ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmip1 ap vep tailp vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=3 ad=6 as=6 pd=21.2 ps=21.2 $ input pair, area for offset against VG load
xmip2 o1p vg tailp vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=3 ad=6 as=6 pd=21.2 ps=21.2
xmlp1 ap ap vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=12 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ long load, low gm against the pair
xmlp2 o1p ap vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=12 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsp1 o2p o1p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=12 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ two load units, zero systematic offset
xmsp2 o2p o1p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=12 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnkp1 o2p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 0.5 uA, equals the tail
xmnkp2 o2p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnkp3 o2p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnkp4 o2p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnkp5 o2p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnkp6 o2p ib_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* Hand each verdict over as a level
* The logic samples each level at its own synchronised CH edge, 10 to 30 us after the turn:
* FAULT_N at the bottom turn, FAULT_P at the top one. Flops clocked by CH here had to hold a
* verdict through a whole half beside the kick and the turns, and needed starved loops, 1 pF
* per storage node and forced initial states; the level needs none of them.

* Regenerate the N verdict, high for a fault
xmsdnp1 dsp_n o2n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsdnp2 db_n o2n dsp_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsdnpf vss db_n dsp_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ feedback half the stack's width, trip points about 1 V apart
xmsdnn1 dsn_n o2n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdnn2 db_n o2n dsn_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdnnf vdd db_n dsn_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmidnn fault_n db_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmidnp fault_n db_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Regenerate the P verdict, high for a fault
xmsdpp1 dsp_p o2p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsdpp2 db_p o2p dsp_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsdppf vss db_p dsp_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdpn1 dsn_p o2p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdpn2 db_p o2p dsn_p vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdpnf vdd db_p dsn_p vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmidpn fault_p db_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmidpp fault_p db_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

.ends fault_comp
