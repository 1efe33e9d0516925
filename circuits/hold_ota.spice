* Hold OTA, folded cascode

.subckt hold_ota vdd vss vref sens_p vg ib isns

* bias from ib, 200 nA units
* Every ratio below is made of repeated unit devices, because the 5 V models shift
* strongly with width and a scaled device would unbalance the sense copies.
xmb1 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ reference diode, five units
xmb2 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmb3 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmb4 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmb5 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmbt pb ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 200 nA to the tail diode
xpb pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ tail mirror diode
xpcn vcn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 200 nA to the n cascode bias
xbcn1 vcn vcn bcn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ stacked, sets vcn one vdsat above the sinks
xbcn2 bcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xncp vcp ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 200 nA to the p cascode bias
xbcp1 vcp vcp bcp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ stacked, sets vcp one vdsat below the top devices
xbcp2 bcp vcp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2

* tail
xptail tail pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 200 nA tail

* input pair, four units per side for a common centroid
xin1a f1 vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ unit, weak inversion
xin1b f1 vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xin1c f1 vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xin1d f1 vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xin2a f2 sens_p tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xin2b f2 sens_p tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xin2c f2 sens_p tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xin2d f2 sens_p tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* folding sinks, 400 nA each, and cascodes
xmf1a f1 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmf1b f1 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmf2a f2 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmf2b f2 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmc1 p1 vcn f1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ cascode, 300 nA
xmc2 p2 vcn f2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2

* branch diodes, low-voltage cascode, two top units each
xmt1a t1 p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ left branch, pull-up master
xmt1b t1 p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmtc1a p1 vcp t1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmtc1b p1 vcp t1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmt2a t2 p2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ right branch, pull-down master
xmt2b t2 p2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmtc2a p2 vcp t2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmtc2b p2 vcp t2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2

* pull-up output, one unit, half of the left branch
xmu tu p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ half copy sets gm
xmuc vg vcp tu vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2

* pull-down output through an n mirror, half of the right branch
xmr tr p2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmrc nd vcp tr vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmd sd nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ n mirror master
xmdc nd vcn sd vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmo so nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ pull-down output
xmoc vg vcn so vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2

* sense copies of both output branches at eight times the output, joined on isns
xmsua su p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ pull-up copy
xmsub su p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsuc su p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsud su p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsue su p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsuf su p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsug su p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsuh su p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsuca isns vcp su vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsucb isns vcp su vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsucc isns vcp su vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsucd isns vcp su vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsuce isns vcp su vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsucf isns vcp su vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsucg isns vcp su vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsuch isns vcp su vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsda sn nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ pull-down copy
xmsdb sn nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdc sn nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdd sn nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsde sn nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdf sn nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdg sn nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdh sn nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsdca isns vcn sn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsdcb isns vcn sn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsdcc isns vcn sn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsdcd isns vcn sn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsdce isns vcn sn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsdcf isns vcn sn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsdcg isns vcn sn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmsdch isns vcn sn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* integrating capacitor, sets w_u with gm
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends
