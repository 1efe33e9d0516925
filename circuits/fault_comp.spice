* Fault comparators, both polarities

.subckt fault_comp vdd vss sens_p vg ib_n ib_p lo_edge hi_edge fault_n fault_p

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

* Flops, one per polarity
* Each master is open for the whole half before its clock edge, so a flop holds a valid
* verdict from its first edge on even where the operating point left a loop metastable.

* Regenerate the N verdict, high for a fault
xmsdnp1 dsp_n o2n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsdnp2 db_n o2n dsp_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsdnpf vss db_n dsp_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ feedback half the stack's width, trip points about 1 V apart
xmsdnn1 dsn_n o2n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdnn2 db_n o2n dsn_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdnnf vdd db_n dsn_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmidnn d_n db_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmidnp d_n db_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Buffer the lo_edge clock
xmscnn ckb_n lo_edge vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmscnp ckb_n lo_edge vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmicnn ck_n ckb_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmicnp ck_n ckb_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Master, open while lo_edge is low
xmtmnn d_n ckb_n m1_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtmnp d_n ck_n m1_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmimn1ps mimn1_a pbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 83 nA, from the follower bias diodes
xmimn1p m2_n m1_n mimn1_a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmimn1n m2_n m1_n mimn1_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmimn1ns mimn1_b ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmimn2ps mimn2_a pbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmimn2p m3_n m2_n mimn2_a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmimn2n m3_n m2_n mimn2_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmimn2ns mimn2_b ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtkn1n m3_n ck_n m1_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtkn1p m3_n ckb_n m1_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Buffer the master for the slave, so that charge shared at the edge stays out of the master's loop
xmibnn mo_n m1_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmibnp mo_n m1_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Slave, loaded as lo_edge rises and held through the next half
xmtsnn mo_n ck_n s1_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtsnp mo_n ckb_n s1_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmisn1ps misn1_a pbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmisn1p s2_n s1_n misn1_a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmisn1n s2_n s1_n misn1_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmisn1ns misn1_b ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmisn2ps misn2_a pbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmisn2p s3_n s2_n misn2_a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmisn2n s3_n s2_n misn2_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmisn2ns misn2_b ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtkn2n s3_n ckb_n s1_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtkn2p s3_n ck_n s1_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmionn fault_n s1_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmionp fault_n s1_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Load the storage nodes with 1 pF each
* The loop inverters are starved to 83 nA and each storage node carries 1 pF, so no loop can
* move by more than 0.5 V within one simulator step of up to 5 us. With full-strength loops,
* ngspice accepted single time points with a loop in its other state during kicks and turns
* elsewhere in the channel, and some loops stayed there. Writes go through full-strength
* gates, and the loops only hold.
xcmn1 m1_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcmn2 m2_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcsn1 s1_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcsn2 s2_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Regenerate the P verdict, high for a fault
xmsdpp1 dsp_p o2p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsdpp2 db_p o2p dsp_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsdppf vss db_p dsp_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdpn1 dsn_p o2p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdpn2 db_p o2p dsn_p vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdpnf vdd db_p dsn_p vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmidpn d_p db_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmidpp d_p db_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Buffer the hi_edge clock
xmscpn ckb_p hi_edge vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmscpp ckb_p hi_edge vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmicpn ck_p ckb_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmicpp ck_p ckb_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Master, open while hi_edge is low
xmtmpn d_p ckb_p m1_p vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtmpp d_p ck_p m1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmimp1ps mimp1_a pbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmimp1p m2_p m1_p mimp1_a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmimp1n m2_p m1_p mimp1_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmimp1ns mimp1_b ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmimp2ps mimp2_a pbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmimp2p m3_p m2_p mimp2_a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmimp2n m3_p m2_p mimp2_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmimp2ns mimp2_b ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtkp1n m3_p ck_p m1_p vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtkp1p m3_p ckb_p m1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Buffer the master for the slave, so that charge shared at the edge stays out of the master's loop
xmibpn mo_p m1_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmibpp mo_p m1_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Slave, loaded as hi_edge rises and held through the next half
xmtspn mo_p ck_p s1_p vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtspp mo_p ckb_p s1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmisp1ps misp1_a pbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmisp1p s2_p s1_p misp1_a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmisp1n s2_p s1_p misp1_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmisp1ns misp1_b ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmisp2ps misp2_a pbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmisp2p s3_p s2_p misp2_a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmisp2n s3_p s2_p misp2_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmisp2ns misp2_b ib_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtkp2n s3_p ckb_p s1_p vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtkp2p s3_p ck_p s1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmiopn fault_p s1_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmiopp fault_p s1_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Load the storage nodes
xcmp1 m1_p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcmp2 m2_p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcsp1 s1_p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcsp2 s2_p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Wire loads
cw_ib_n ib_n vss 10f
cw_ib_p ib_p vss 10f
cw_mnsn_1 mnsn_1 vss 5f
cw_mnsn_2 mnsn_2 vss 5f
cw_mnsn_3 mnsn_3 vss 5f
cw_mnsn_4 mnsn_4 vss 5f
cw_mnsn_5 mnsn_5 vss 5f
cw_mnsn_6 mnsn_6 vss 5f
cw_mnsn_7 mnsn_7 vss 5f
cw_mnsn_8 mnsn_8 vss 5f
cw_mnsn_9 mnsn_9 vss 5f
cw_mnsn_10 mnsn_10 vss 5f
cw_mnsn_11 mnsn_11 vss 5f
cw_pith pith vss 5f
cw_dn dn vss 10f
cw_ven ven vss 10f
cw_mnsp_1 mnsp_1 vss 5f
cw_mnsp_2 mnsp_2 vss 5f
cw_mnsp_3 mnsp_3 vss 5f
cw_mnsp_4 mnsp_4 vss 5f
cw_mnsp_5 mnsp_5 vss 5f
cw_mnsp_6 mnsp_6 vss 5f
cw_mnsp_7 mnsp_7 vss 5f
cw_mnsp_8 mnsp_8 vss 5f
cw_mnsp_9 mnsp_9 vss 5f
cw_mnsp_10 mnsp_10 vss 5f
cw_mnsp_11 mnsp_11 vss 5f
cw_dp dp vss 10f
cw_vep vep vss 10f
cw_pbp pbp vss 5f
cw_tailn tailn vss 5f
cw_an an vss 5f
cw_o1n o1n vss 5f
cw_o2n o2n vss 5f
cw_tailp tailp vss 5f
cw_ap ap vss 5f
cw_o1p o1p vss 5f
cw_o2p o2p vss 5f
cw_dsp_n dsp_n vss 5f
cw_db_n db_n vss 5f
cw_dsn_n dsn_n vss 5f
cw_d_n d_n vss 5f
cw_ckb_n ckb_n vss 5f
cw_ck_n ck_n vss 5f
cw_m1_n m1_n vss 5f
cw_m2_n m2_n vss 5f
cw_m3_n m3_n vss 5f
cw_s1_n s1_n vss 5f
cw_s2_n s2_n vss 5f
cw_s3_n s3_n vss 5f
cw_dsp_p dsp_p vss 5f
cw_db_p db_p vss 5f
cw_dsn_p dsn_p vss 5f
cw_d_p d_p vss 5f
cw_ckb_p ckb_p vss 5f
cw_ck_p ck_p vss 5f
cw_m1_p m1_p vss 5f
cw_m2_p m2_p vss 5f
cw_m3_p m3_p vss 5f
cw_s1_p s1_p vss 5f
cw_s2_p s2_p vss 5f
cw_s3_p s3_p vss 5f
cw_mo_n mo_n vss 5f
cw_mo_p mo_p vss 5f
cw_mimn1_a mimn1_a vss 5f
cw_mimn1_b mimn1_b vss 5f
cw_mimn2_a mimn2_a vss 5f
cw_mimn2_b mimn2_b vss 5f
cw_misn1_a misn1_a vss 5f
cw_misn1_b misn1_b vss 5f
cw_misn2_a misn2_a vss 5f
cw_misn2_b misn2_b vss 5f
cw_mimp1_a mimp1_a vss 5f
cw_mimp1_b mimp1_b vss 5f
cw_mimp2_a mimp2_a vss 5f
cw_mimp2_b mimp2_b vss 5f
cw_misp1_a misp1_a vss 5f
cw_misp1_b misp1_b vss 5f
cw_misp2_a misp2_a vss 5f
cw_misp2_b misp2_b vss 5f
.ends fault_comp
