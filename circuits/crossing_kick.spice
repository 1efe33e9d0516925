* Crossing kick

.subckt crossing_kick vdd vss vref vg ch ch_b test_h test_hb ib isns

* Mirror ib in 200 nA units
xmb1 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ reference diode, five units
xmb2 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmb3 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmb4 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmb5 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmbp pb ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmpb pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcpb pb vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Bias the logic apart
* Keep the logic limiters on mirrors of their own, with bypass capacitors. On the analog
* lines their switching moved the memory's 1 uA while it sampled.
xmbpl pbl ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmpbl pbl pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmbnl nbl pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnbl nbl nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcpbl pbl vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcnbl nbl vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Hold the rest current of isns
* The sense copies' mismatch puts up to a few hundred nA on isns at rest, ten times the
* threshold, so the rest current is sampled after each CH edge and the threshold is taken
* from there. The memory follows isns again once the kick is done.
xmib isns pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2 $ 1 uA, keeps the memory current positive
xmmem1 isns gm mm vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ two long units, low gm against charge injection
xmmem2 mm gm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsw isns wbuf gm vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ smallest switch
xchold gm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Sink the threshold and release currents
* The armed level differs from the held one by 40 nA toward the incoming follower, 80 nA in
* test mode, which is 4.7 and 9.4 mV of OTA error at 8.5 nA per mV. While the kick runs it is
* moved 200 nA (about 23 mV) the other way, so that the same comparator reads the release.
xmta1 isns ib mta_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ threshold, 40 nA
xmta2 mta_1 ib mta_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmta3 mta_2 ib mta_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmta4 mta_3 ib mta_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmta5 mta_4 ib ta vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmtas ta a_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtt1 isns ib mtt_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ test-mode addition, 40 nA
xmtt2 mtt_1 ib mtt_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmtt3 mtt_2 ib mtt_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmtt4 mtt_3 ib mtt_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmtt5 mtt_4 ib tt vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmtts tt test_h tt2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtts2 tt2 a_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtr isns ib tr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ release, 200 nA
xmtrs tr b_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Compare isns with the held level, tc high below it
xmct ctail pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmc1 tc isns ctail vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmc2 cd gm ctail vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmc3 cd cd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmc4 tc cd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmcz tc wbuf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ holds tc low while sampling, no balanced state at the operating point

* Open the gate below 200 nA in the outgoing follower
xmgn gn vg vref vref sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ copy of the n follower, source on vref
xmgnl gn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmgp gp vg vref vref sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ copy of the p follower, source on vref
xmgpl gp ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Set the landing levels
* Each landing device can carry the kick's current only while VG is more than about 160 mV
* short of the incoming follower's 0.2 nA point (300 mV at 8 uA), which a follower copy and a landing copy in
* series set. Past that its drain falls, and the kick ends at once.
xmcd1 ld1 ld1 vref vref sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ copy of the p follower
xmcd2 vld vld ld1 ld1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ copy of the landing device
xmcds1 vld ib mcds_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 11 nA
xmcds2 mcds_1 ib mcds_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcds3 mcds_2 ib mcds_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcds4 mcds_3 ib mcds_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcds5 mcds_4 ib mcds_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcds6 mcds_5 ib mcds_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcds7 mcds_6 ib mcds_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcds8 mcds_7 ib mcds_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcds9 mcds_8 ib mcds_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcds10 mcds_9 ib mcds_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcds11 mcds_10 ib mcds_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcds12 mcds_11 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcvld vld vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmcu1 lu1 lu1 vref vref sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ copy of the n follower
xmcu2 vlu vlu lu1 lu1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ copy of the landing device
xmcus1 mcus_1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 4 nA
xmcus2 mcus_2 pb mcus_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcus3 mcus_3 pb mcus_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcus4 mcus_4 pb mcus_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcus5 mcus_5 pb mcus_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcus6 mcus_6 pb mcus_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcus7 mcus_7 pb mcus_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcus8 mcus_8 pb mcus_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcus9 mcus_9 pb mcus_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcus10 mcus_10 pb mcus_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcus11 mcus_11 pb mcus_10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcus12 vlu pb mcus_11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcvlu vlu vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Pull VG down, 2 uA or 8 uA in test mode
xmkdl kl vld vg vg sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ landing device, own n-well on vg
xmkds kl run_dn kd vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmkd1 kd ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2 $ 1 uA unit
xmkd2 kd ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmkdt kd test_h kdt vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmkdt1 kdt ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmkdt2 kdt ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmkdt3 kdt ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmkdt4 kdt ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmkdt5 kdt ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmkdt6 kdt ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2

* Pull VG up, 2 uA or 8 uA in test mode
xmkul klu vlu vg vg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ landing device, isolated p-well on vg
xmkus klu run_up_b ku vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmku1 ku pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2 $ 1 uA unit
xmku2 ku pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2
xmkut ku test_hb kut vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmkut1 kut pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2
xmkut2 kut pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2
xmkut3 kut pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2
xmkut4 kut pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2
xmkut5 kut pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2
xmkut6 kut pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2

* Delay ch by 170 to 330 us
xmtdp td ch tdp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtdl1 mtdl_1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ slow rise
xmtdl2 mtdl_2 pb mtdl_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtdl3 mtdl_3 pb mtdl_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtdl4 tdp pb mtdl_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtdn td ch tdn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtdnl tdn ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ slow fall over the longer swing
xctd td vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Regenerate the slow nodes
* Every gate below draws its current through two limiters, so no input, however slow, makes
* it draw more than 400 nA. A weak keeper regenerates the edge of each slow node.
xsd1_lp sd1_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 200 nA limiter
xsd1_ln sd1_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 400 nA limiter, output low from about 0.8 V in
xsd1_p1 chd td sd1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsd1_n1 chd td sd1_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsd2_lp sd2_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsd2_ln sd2_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsd2_p1 chd_b chd sd2_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsd2_n1 chd_b chd sd2_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsdk_lp sdk_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ keeper, 50 nA
xsdk_ln sdk_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ keeper, 100 nA
xsdk_p1 chd chd_b sdk_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsdk_n1 chd chd_b sdk_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsc1_lp sc1_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsc1_ln sc1_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsc1_p1 tc_b tc sc1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsc1_n1 tc_b tc sc1_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsc2_lp sc2_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsc2_ln sc2_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsc2_p1 tcr tc_b sc2_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsc2_n1 tcr tc_b sc2_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsck_lp sck_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsck_ln sck_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsck_p1 tc_b tcr sck_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsck_n1 tc_b tcr sck_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsgn1_lp sgn1_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 400 nA limiter, output high below about vdd - 0.9 V in
xsgn1_ln sgn1_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 200 nA limiter
xsgn1_p1 gn_b gn sgn1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsgn1_n1 gn_b gn sgn1_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsgn2_lp sgn2_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsgn2_ln sgn2_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsgn2_p1 gnr gn_b sgn2_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsgn2_n1 gnr gn_b sgn2_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsgnk_lp sgnk_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsgnk_ln sgnk_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsgnk_p1 gn_b gnr sgnk_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsgnk_n1 gn_b gnr sgnk_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsgp1_lp sgp1_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsgp1_ln sgp1_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsgp1_p1 gp_b gp sgp1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsgp1_n1 gp_b gp sgp1_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsgp2_lp sgp2_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsgp2_ln sgp2_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsgp2_p1 gpr gp_b sgp2_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsgp2_n1 gpr gp_b sgp2_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsgpk_lp sgpk_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsgpk_ln sgpk_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsgpk_p1 gp_b gpr sgpk_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsgpk_n1 gp_b gpr sgpk_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xskd1_lp skd1_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xskd1_ln skd1_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xskd1_p1 kl_b kl skd1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xskd1_n1 kl_b kl skd1_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xskd2_lp skd2_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xskd2_ln skd2_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xskd2_p1 klr kl_b skd2_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xskd2_n1 klr kl_b skd2_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsku1_lp sku1_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsku1_ln sku1_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsku1_p1 klu_b klu sku1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsku1_n1 klu_b klu sku1_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsku2_lp sku2_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsku2_ln sku2_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsku2_p1 klur klu_b sku2_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsku2_n1 klur klu_b sku2_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Open the sample window
xtw_na w ch chd_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtw_pa w ch_b chd_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtw_nb w ch_b chd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtw_pb w ch chd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xiw1_lp iw1_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xiw1_ln iw1_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xiw1_p1 w_b w iw1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xiw1_n1 w_b w iw1_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsm_lp gsm_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgsm_ln gsm_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgsm_p1 gsm_s1 w gsm_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsm_p2 smp_b done gsm_s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsm_n1 smp_b w gsm_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsm_n2 smp_b done gsm_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xism_lp ism_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xism_ln ism_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xism_p1 wbuf smp_b ism_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xism_n1 wbuf smp_b ism_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Switch the threshold and arm after the window
* Switch the threshold about 3 us after the memory opens, and arm about 15 us after, when
* isns has left the held level.
xmadp ad w adp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmadl adp pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 20 nA rise
xmadn ad w vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcad ad vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsa1_lp sa1_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsa1_ln sa1_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsa1_p1 wt_b ad sa1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsa1_n1 wt_b ad sa1_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsa2_lp sa2_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsa2_ln sa2_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsa2_p1 wt wt_b sa2_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsa2_n1 wt wt_b sa2_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsak_lp sak_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsak_ln sak_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsak_p1 wt_b wt sak_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsak_n1 wt_b wt sak_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsb1_lp sb1_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsb1_ln sb1_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsb1_p1 arm_b ad sb1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsb1_n1 arm_b ad sb1_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsb2_lp sb2_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsb2_ln sb2_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsb2_p1 arm arm_b sb2_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsb2_n1 arm arm_b sb2_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsbk_lp sbk_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsbk_ln sbk_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsbk_p1 arm_b arm sbk_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsbk_n1 arm_b arm sbk_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Select by half direction
xte_na e ch tcr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xte_pa e ch_b tcr vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xte_nb e ch_b tc_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xte_pb e ch tc_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xteb_na e_b ch tc_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xteb_pa e_b ch_b tc_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xteb_nb e_b ch_b tcr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xteb_pb e_b ch tcr vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_na gate ch gnr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_pa gate ch_b gnr vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_nb gate ch_b gp_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_pb gate ch gp_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xts_na stop_b ch klr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xts_pa stop_b ch_b klr vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xts_nb stop_b ch_b klu_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xts_pb stop_b ch klu_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Latch ready, run and done
xgsy_lp gsy_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgsy_ln gsy_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgsy_p1 sy_b arm gsy_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsy_p2 sy_b e_b gsy_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsy_p3 sy_b done_b gsy_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsy_n1 sy_b arm gsy_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsy_n2 gsy_s1 e_b gsy_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsy_n3 gsy_s2 done_b gsy_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgy_lp gy_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgy_ln gy_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgy_p1 ready sy_b gy_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgy_p2 ready ready_b gy_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgy_n1 ready sy_b gy_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgy_n2 gy_s1 ready_b gy_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgyb_lp gyb_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgyb_ln gyb_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgyb_p1 ready_b arm gyb_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgyb_p2 ready_b done_b gyb_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgyb_p3 ready_b ready gyb_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgyb_n1 ready_b arm gyb_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgyb_n2 gyb_s1 done_b gyb_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgyb_n3 gyb_s2 ready gyb_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsr_lp gsr_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgsr_ln gsr_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgsr_p1 sr_b ready gsr_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsr_p2 sr_b e gsr_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsr_p3 sr_b gate gsr_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsr_p4 sr_b done_b gsr_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsr_n1 sr_b ready gsr_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsr_n2 gsr_s1 e gsr_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsr_n3 gsr_s2 gate gsr_s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsr_n4 gsr_s3 done_b gsr_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgr_lp gr_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgr_ln gr_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgr_p1 run sr_b gr_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgr_p2 run run_b gr_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgr_n1 run sr_b gr_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgr_n2 gr_s1 run_b gr_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgrb_lp grb_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgrb_ln grb_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgrb_p1 run_b arm grb_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgrb_p2 run_b done_b grb_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgrb_p3 run_b run grb_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgrb_n1 run_b arm grb_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgrb_n2 grb_s1 done_b grb_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgrb_n3 grb_s2 run grb_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgx_lp gx_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgx_ln gx_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgx_p1 x1 stop_b gx_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgx_p2 x1 e gx_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgx_n1 x1 stop_b gx_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgx_n2 gx_s1 e gx_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsd_lp gsd_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgsd_ln gsd_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgsd_p1 sd_b run gsd_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsd_p2 sd_b x1 gsd_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsd_n1 sd_b run gsd_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgsd_n2 gsd_s1 x1 gsd_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xisd_lp isd_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xisd_ln isd_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xisd_p1 sd sd_b isd_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xisd_n1 sd sd_b isd_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Hold the armed state
* The window charges ka and the kick's end empties it. Held as charge alone, ka lost the
* armed state within 1 ms at ff_hot (220 pA of off-state drain leakage against 0.2 pF), so
* two weak keepers, switched by done, hold whichever level ka has. The benches start ka low
* by .ic, since the loop has two states at the operating point.
xmka1 ka1 w_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ stacked, low leakage into ka
xmka2 ka w_b ka1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmkac ka sd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcka ka vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkak_lp kak_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ keeper, 50 nA: 200 times the leakage, far below the window's and the end's pull
xkak_p1 ka done kak_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkak_ln kak_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ keeper, 100 nA
xkak_n1 ka done kak_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xida_lp ida_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xida_ln ida_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xida_p1 done ka ida_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xida_n1 done ka ida_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xidb_lp idb_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xidb_ln idb_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xidb_p1 done_b done idb_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xidb_n1 done_b done idb_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Select the threshold currents
* Use gates here, not transmission gates. Their charge at each CH edge lifted run by 1.5 V.
xgp_lp gp_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgp_ln gp_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgp_p1 gp_s1 wt_b gp_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgp_p2 pw_b run gp_s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgp_n1 pw_b wt_b gp_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgp_n2 pw_b run gp_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xip_lp ip_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xip_ln ip_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xip_p1 pw pw_b ip_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xip_n1 pw pw_b ip_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xga1_lp ga1_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xga1_ln ga1_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xga1_p1 a1 ch ga1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xga1_p2 a1 pw ga1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xga1_n1 a1 ch ga1_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xga1_n2 ga1_s1 pw ga1_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xga2_lp ga2_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xga2_ln ga2_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xga2_p1 a2 ch_b ga2_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xga2_p2 a2 pw_b ga2_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xga2_n1 a2 ch_b ga2_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xga2_n2 ga2_s1 pw_b ga2_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xga_lp ga_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xga_ln ga_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xga_p1 a_on a1 ga_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xga_p2 a_on a2 ga_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xga_n1 a_on a1 ga_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xga_n2 ga_s1 a2 ga_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgb1_lp gb1_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgb1_ln gb1_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgb1_p1 b1 ch gb1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgb1_p2 b1 run gb1_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgb1_n1 b1 ch gb1_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgb1_n2 gb1_s1 run gb1_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgb2_lp gb2_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgb2_ln gb2_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgb2_p1 b2 ch_b gb2_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgb2_p2 b2 run_b gb2_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgb2_n1 b2 ch_b gb2_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgb2_n2 gb2_s1 run_b gb2_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgb_lp gb_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgb_ln gb_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgb_p1 b_on b1 gb_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgb_p2 b_on b2 gb_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgb_n1 b_on b1 gb_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgb_n2 gb_s1 b2 gb_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Drive the kick, cut at once by the landing
xgkd_lp gkd_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgkd_ln gkd_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgkd_p1 run_dn_b run gkd_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgkd_p2 run_dn_b ch gkd_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgkd_p3 run_dn_b klr gkd_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgkd_n1 run_dn_b run gkd_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgkd_n2 gkd_s1 ch gkd_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgkd_n3 gkd_s2 klr gkd_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xikd_lp ikd_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xikd_ln ikd_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xikd_p1 run_dn run_dn_b ikd_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xikd_n1 run_dn run_dn_b ikd_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgku_lp gku_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgku_ln gku_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xgku_p1 run_up_b run gku_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgku_p2 run_up_b ch_b gku_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgku_p3 run_up_b klu_b gku_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgku_n1 run_up_b run gku_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgku_n2 gku_s1 ch_b gku_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgku_n3 gku_s2 klu_b gku_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Wire loads
cw_pb pb vss 20f
cw_pbl pbl vss 20f
cw_nbl nbl vss 20f
cw_mm mm vss 5f
cw_gm gm vss 5f
cw_mta_1 mta_1 vss 5f
cw_mta_2 mta_2 vss 5f
cw_mta_3 mta_3 vss 5f
cw_mta_4 mta_4 vss 5f
cw_mtt_1 mtt_1 vss 5f
cw_mtt_2 mtt_2 vss 5f
cw_mtt_3 mtt_3 vss 5f
cw_mtt_4 mtt_4 vss 5f
cw_ta ta vss 5f
cw_tt tt vss 5f
cw_tt2 tt2 vss 5f
cw_tr tr vss 5f
cw_ctail ctail vss 5f
cw_cd cd vss 5f
cw_tc tc vss 5f
cw_gn gn vss 5f
cw_gp gp vss 5f
cw_mcds_1 mcds_1 vss 5f
cw_mcds_2 mcds_2 vss 5f
cw_mcds_3 mcds_3 vss 5f
cw_mcds_4 mcds_4 vss 5f
cw_mcds_5 mcds_5 vss 5f
cw_mcds_6 mcds_6 vss 5f
cw_mcds_7 mcds_7 vss 5f
cw_mcds_8 mcds_8 vss 5f
cw_mcds_9 mcds_9 vss 5f
cw_mcds_10 mcds_10 vss 5f
cw_mcds_11 mcds_11 vss 5f
cw_mcus_1 mcus_1 vss 5f
cw_mcus_2 mcus_2 vss 5f
cw_mcus_3 mcus_3 vss 5f
cw_mcus_4 mcus_4 vss 5f
cw_mcus_5 mcus_5 vss 5f
cw_mcus_6 mcus_6 vss 5f
cw_mcus_7 mcus_7 vss 5f
cw_mcus_8 mcus_8 vss 5f
cw_mcus_9 mcus_9 vss 5f
cw_mcus_10 mcus_10 vss 5f
cw_mcus_11 mcus_11 vss 5f
cw_ld1 ld1 vss 5f
cw_vld vld vss 5f
cw_lu1 lu1 vss 5f
cw_vlu vlu vss 5f
cw_kl kl vss 5f
cw_kd kd vss 10f
cw_kdt kdt vss 10f
cw_klu klu vss 5f
cw_ku ku vss 10f
cw_kut kut vss 10f
cw_mtdl_1 mtdl_1 vss 5f
cw_mtdl_2 mtdl_2 vss 5f
cw_mtdl_3 mtdl_3 vss 5f
cw_tdp tdp vss 5f
cw_tdn tdn vss 5f
cw_td td vss 5f
cw_sd1_p sd1_p vss 5f
cw_sd1_n sd1_n vss 5f
cw_chd chd vss 5f
cw_sd2_p sd2_p vss 5f
cw_sd2_n sd2_n vss 5f
cw_chd_b chd_b vss 5f
cw_sdk_p sdk_p vss 5f
cw_sdk_n sdk_n vss 5f
cw_sc1_p sc1_p vss 5f
cw_sc1_n sc1_n vss 5f
cw_tc_b tc_b vss 5f
cw_sc2_p sc2_p vss 5f
cw_sc2_n sc2_n vss 5f
cw_tcr tcr vss 5f
cw_sck_p sck_p vss 5f
cw_sck_n sck_n vss 5f
cw_sgn1_p sgn1_p vss 5f
cw_sgn1_n sgn1_n vss 5f
cw_gn_b gn_b vss 5f
cw_sgn2_p sgn2_p vss 5f
cw_sgn2_n sgn2_n vss 5f
cw_gnr gnr vss 5f
cw_sgnk_p sgnk_p vss 5f
cw_sgnk_n sgnk_n vss 5f
cw_sgp1_p sgp1_p vss 5f
cw_sgp1_n sgp1_n vss 5f
cw_gp_b gp_b vss 5f
cw_sgp2_p sgp2_p vss 5f
cw_sgp2_n sgp2_n vss 5f
cw_gpr gpr vss 5f
cw_sgpk_p sgpk_p vss 5f
cw_sgpk_n sgpk_n vss 5f
cw_skd1_p skd1_p vss 5f
cw_skd1_n skd1_n vss 5f
cw_kl_b kl_b vss 5f
cw_skd2_p skd2_p vss 5f
cw_skd2_n skd2_n vss 5f
cw_klr klr vss 5f
cw_sku1_p sku1_p vss 5f
cw_sku1_n sku1_n vss 5f
cw_klu_b klu_b vss 5f
cw_sku2_p sku2_p vss 5f
cw_sku2_n sku2_n vss 5f
cw_klur klur vss 5f
cw_w w vss 5f
cw_iw1_p iw1_p vss 5f
cw_iw1_n iw1_n vss 5f
cw_w_b w_b vss 5f
cw_gsm_p gsm_p vss 5f
cw_gsm_n gsm_n vss 5f
cw_gsm_s1 gsm_s1 vss 5f
cw_smp_b smp_b vss 5f
cw_ism_p ism_p vss 5f
cw_ism_n ism_n vss 5f
cw_wbuf wbuf vss 5f
cw_ad ad vss 5f
cw_adp adp vss 5f
cw_sa1_p sa1_p vss 5f
cw_sa1_n sa1_n vss 5f
cw_wt_b wt_b vss 5f
cw_sa2_p sa2_p vss 5f
cw_sa2_n sa2_n vss 5f
cw_wt wt vss 5f
cw_sak_p sak_p vss 5f
cw_sak_n sak_n vss 5f
cw_sb1_p sb1_p vss 5f
cw_sb1_n sb1_n vss 5f
cw_arm_b arm_b vss 5f
cw_sb2_p sb2_p vss 5f
cw_sb2_n sb2_n vss 5f
cw_arm arm vss 5f
cw_sbk_p sbk_p vss 5f
cw_sbk_n sbk_n vss 5f
cw_e e vss 5f
cw_e_b e_b vss 5f
cw_gate gate vss 5f
cw_stop_b stop_b vss 5f
cw_gsy_p gsy_p vss 5f
cw_gsy_n gsy_n vss 5f
cw_gsy_s1 gsy_s1 vss 5f
cw_gsy_s2 gsy_s2 vss 5f
cw_sy_b sy_b vss 5f
cw_gy_p gy_p vss 5f
cw_gy_n gy_n vss 5f
cw_gy_s1 gy_s1 vss 5f
cw_ready ready vss 5f
cw_gyb_p gyb_p vss 5f
cw_gyb_n gyb_n vss 5f
cw_gyb_s1 gyb_s1 vss 5f
cw_gyb_s2 gyb_s2 vss 5f
cw_ready_b ready_b vss 5f
cw_gsr_p gsr_p vss 5f
cw_gsr_n gsr_n vss 5f
cw_gsr_s1 gsr_s1 vss 5f
cw_gsr_s2 gsr_s2 vss 5f
cw_gsr_s3 gsr_s3 vss 5f
cw_sr_b sr_b vss 5f
cw_gr_p gr_p vss 5f
cw_gr_n gr_n vss 5f
cw_gr_s1 gr_s1 vss 5f
cw_run run vss 5f
cw_grb_p grb_p vss 5f
cw_grb_n grb_n vss 5f
cw_grb_s1 grb_s1 vss 5f
cw_grb_s2 grb_s2 vss 5f
cw_run_b run_b vss 5f
cw_gx_p gx_p vss 5f
cw_gx_n gx_n vss 5f
cw_gx_s1 gx_s1 vss 5f
cw_x1 x1 vss 5f
cw_gsd_p gsd_p vss 5f
cw_gsd_n gsd_n vss 5f
cw_gsd_s1 gsd_s1 vss 5f
cw_sd_b sd_b vss 5f
cw_isd_p isd_p vss 5f
cw_isd_n isd_n vss 5f
cw_sd sd vss 5f
cw_ka1 ka1 vss 5f
cw_ka ka vss 5f
cw_kak_p kak_p vss 5f
cw_kak_n kak_n vss 5f
cw_ida_p ida_p vss 5f
cw_ida_n ida_n vss 5f
cw_done done vss 5f
cw_idb_p idb_p vss 5f
cw_idb_n idb_n vss 5f
cw_done_b done_b vss 5f
cw_gp_p gp_p vss 5f
cw_gp_n gp_n vss 5f
cw_gp_s1 gp_s1 vss 5f
cw_pw_b pw_b vss 5f
cw_ip_p ip_p vss 5f
cw_ip_n ip_n vss 5f
cw_pw pw vss 5f
cw_ga1_p ga1_p vss 5f
cw_ga1_n ga1_n vss 5f
cw_ga1_s1 ga1_s1 vss 5f
cw_a1 a1 vss 5f
cw_ga2_p ga2_p vss 5f
cw_ga2_n ga2_n vss 5f
cw_ga2_s1 ga2_s1 vss 5f
cw_a2 a2 vss 5f
cw_ga_p ga_p vss 5f
cw_ga_n ga_n vss 5f
cw_ga_s1 ga_s1 vss 5f
cw_a_on a_on vss 5f
cw_gb1_p gb1_p vss 5f
cw_gb1_n gb1_n vss 5f
cw_gb1_s1 gb1_s1 vss 5f
cw_b1 b1 vss 5f
cw_gb2_p gb2_p vss 5f
cw_gb2_n gb2_n vss 5f
cw_gb2_s1 gb2_s1 vss 5f
cw_b2 b2 vss 5f
cw_gb_p gb_p vss 5f
cw_gb_n gb_n vss 5f
cw_gb_s1 gb_s1 vss 5f
cw_b_on b_on vss 5f
cw_gkd_p gkd_p vss 5f
cw_gkd_n gkd_n vss 5f
cw_gkd_s1 gkd_s1 vss 5f
cw_gkd_s2 gkd_s2 vss 5f
cw_run_dn_b run_dn_b vss 5f
cw_ikd_p ikd_p vss 5f
cw_ikd_n ikd_n vss 5f
cw_run_dn run_dn vss 5f
cw_gku_p gku_p vss 5f
cw_gku_n gku_n vss 5f
cw_gku_s1 gku_s1 vss 5f
cw_gku_s2 gku_s2 vss 5f
cw_run_up_b run_up_b vss 5f
.ends crossing_kick
