* Crossing kick, lean candidate

.subckt crossing_kick vdd vss vref vg ch ch_b test_h test_hb ib isns

* Mirror ib in 200 nA units
xmb1 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ reference diode, five units
xmb2 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmb3 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmb4 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmb5 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmbp pb ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ one unit to the p side
xmpb pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ p unit, 200 nA
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcpb pb vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Bias the Schmitt limiters apart
* Their crowbar current at each switching would otherwise move the analog lines while the
* memory samples.
xmbpl pbl ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmpbl pbl pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ w=2 l=2 limiters carry 200 nA
xmbnl nbl pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnbl nbl nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcpbl pbl vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcnbl nbl vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Clamp isns on a diode and copy its current to the comparator
xmib isns pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2 $ five units, 1 uA, keeps the diode on through +/-1 uA of OTA error current
xmd isns isns vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ holds isns near 1.1 V, about 40 kOhm at 1 uA
xmo cmp isns vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ matched copy of the diode

* Hold the rest current on cmp
* The memory closes its loop through cmp while the window is open, so the comparator's own
* offset and the rest current of isns are both sampled.
xmm1 mm hg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ two long units, 1.4 uS against the switch's charge
xmm2 cmp hg mm vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsn cmp window hg vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ smallest switch pair
xmsp cmp window_b hg vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
xchold hg vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Compare cmp with the held level
* cmp leaves the memory's level by volts for a few nA, so the pair decides where cmp crosses
* hg, the same point for both directions. Cross-coupled loads give the pair about 20 mV of
* hysteresis, so that cmp's slow approach near a threshold makes one clean edge on d. d is
* gated by the window, during which cmp sits on hg and would hold the gates after it half on.
xcc_t cct pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 200 nA tail
xcc_1 ccm cmp cct vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcc_2 ccp hg cct vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcc_3 ccm ccm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ diode loads
xcc_4 ccp ccp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcc_5 ccm ccp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ cross-coupled, half the diodes
xcc_6 ccp ccm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcc_7 d ccp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ twice the diode, against 200 nA
xcc_8 d pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
* c_b = not (d and window_b), c = not c_b, d high while cmp is under hg
xgc_p1 c_b d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgc_p2 c_b window_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgc_n1 c_b d gc_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgc_n2 gc_1 window_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xic_p c c_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xic_n c c_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Threshold, one unit for both directions
* The unit is off while a rising half samples and on after, and on while a falling half samples
* and off after, so the same 40 nA (4.7 mV of OTA error) sits either side of the rest level.
* Its current is steered into a diode of its own while off, so that the stack's inner nodes
* hardly move and never pull on ib. Switched at its foot, the unit moved ib by 2 mV and pb by
* 1.3 mV at the end of each window, which is 40 nA on the diode's 1 uA bias. The diode sits
* near 0.8 V, below every level of cmp at a window's end, so the charge that the stack's top
* brings to cmp when it is switched in pulls cmp away from a rising half's decision.
xmdump dump dump vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmta1 ta ib mta_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ five units in series, 40 nA
xmta2 mta_1 ib mta_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmta3 mta_2 ib mta_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmta4 mta_3 ib mta_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmta5 mta_4 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmtas cmp sink_on ta vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtad dump sink_off ta vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtt1 tt ib mtt_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ test-mode addition, 40 nA
xmtt2 mtt_1 ib mtt_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmtt3 mtt_2 ib mtt_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmtt4 mtt_3 ib mtt_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmtt5 mtt_4 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmtts cmp test_h tt2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtts2 tt2 sink_on tt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmttd dump sink_off tt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmttd2 dump test_hb tt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Release, 200 nA that holds the decision while the kick runs
* SENS_P must then run about 19 mV toward the outgoing follower to undo it.
xmrp rp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ one p unit
xmrps cmp dn_b rp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmrn rn ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ one n unit
xmrns cmp up rn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Gate on the outgoing follower, open below 200 nA
xmgn gn vg vref vref sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ copy of the n follower, source on vref
xmgnl gn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmgp gp vg vref vref sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ copy of the p follower, source on vref
xmgpl gp ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Landing levels
* A landing device carries the kick's current only while VG is about nVt ln(180) short of
* the incoming follower's copy point (11 nA, or 44 nA in test mode with four times the kick).
xmcd1 ld1 ld1 vref vref sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ copy of the p follower
xmcd2 vld vld ld1 ld1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ copy of the landing device
xmcds1 vld ib mcds vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=18 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 1/36 of a unit, 11 nA
xmcds2 mcds ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=18 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcdt1 vld ib mcdt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 33 nA more in test mode
xmcdt2 mcdt test_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcvld vld vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmcu1 lu1 lu1 vref vref sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ copy of the n follower
xmcu2 vlu vlu lu1 lu1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ copy of the landing device
xmcus1 mcus_1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 1/48 of a unit, 4.2 nA
xmcus2 mcus_2 pb mcus_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcus3 vlu pb mcus_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcut1 mcut pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 12.5 nA more in test mode
xmcut2 vlu test_hb mcut vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcvlu vlu vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Pull VG down, 2 uA or 8 uA in test mode
xmkdl kl vld vg vg sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ landing device, own n-well on vg
xmkds kl dn kd vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmkd kd ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2 $ ten units, 2 uA
xmkdt kd test_h kdt vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmkdt1 kdt ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=4 ad=36 as=36 pd=121.2 ps=121.2 $ thirty units, 6 uA

* Pull VG up, 2 uA or 8 uA in test mode
xmkul klu vlu vg vg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ landing device, isolated p-well on vg
xmkus klu up_b ku vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmku ku pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2 $ ten units, 2 uA
xmkut ku test_hb kut vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmkut1 kut pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=4 ad=72 as=72 pd=241.2 ps=241.2 $ thirty units, 6 uA

* Detect the landing
* The landing device's drain collapses toward the kick's own source once VG has landed.
xmldn lnd kl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ lnd high once kl falls under about 0.8 V
xmldp lnd pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmlup lnu klu vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ lnu low once klu rises within about 0.9 V of vdd
xmlun lnu nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Delay ch by 110 to 330 us
* The slow node rises on 10 nA and falls on 20 nA into 0.8 pF.
xmdp td ch tdp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmdpl tdp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmdn td ch tdn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmdnl tdn ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xctd td vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Square the slow nodes
* Each Schmitt trigger is an inverter whose pull-up and pull-down are limited to 200 and
* 400 nA, held by a 100 nA keeper, so no input, however slow, draws more than 200 nA. The
* stronger side sets its threshold near the other device's threshold voltage from its rail.
* td, threshold near 0.9 V, chd = delayed ch
xsd_pl sd_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 200 nA
xsd_p sd_a td sd_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsd_n sd_a td sd_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsd_nl sd_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 400 nA
xsd_kpl sd_kp pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ keeper, 100 nA: about 40 mV of hysteresis
xsd_kp sd_a chd_b sd_kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsd_kn sd_a chd_b sd_kn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsd_knl sd_kn nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsd_op chd_b sd_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsd_on chd_b sd_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xid_p chd chd_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xid_n chd chd_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* gn, swings from vref to vdd, thresholds near vdd - 1 V: pull-up limiter twice the pull-down
xsn_pl sn_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 400 nA
xsn_p gn_b gn sn_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsn_n gn_b gn sn_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsn_nl sn_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 200 nA
xsn_kpl sn_kp pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsn_kp gn_b gn_s sn_kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsn_kn gn_b gn_s sn_kn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsn_knl sn_kn nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsn_op gn_s gn_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsn_on gn_s gn_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* gp, swings from 0 V to vref, thresholds near 0.9 V: pull-down limiter twice the pull-up
xsp_pl sp_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 200 nA
xsp_p gp_b gp sp_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsp_n gp_b gp sp_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsp_nl sp_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 400 nA
xsp_kpl sp_kp pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsp_kp gp_b gp_s sp_kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsp_kn gp_b gp_s sp_kn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsp_knl sp_kn nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsp_op gp_s gp_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsp_on gp_s gp_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Open the window at each CH edge, until the delayed copy follows
xw_na wx ch chd_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xw_pa wx ch_b chd_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xw_nb wx ch_b chd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xw_pb wx ch chd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xiw1_p window_b wx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xiw1_n window_b wx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xiw2_p window window_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xiw2_n window window_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Select by half direction
* sink_on = ch ? window_b : window
xt_na sink_on ch window_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xt_pa sink_on ch_b window_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xt_nb sink_on ch_b window vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xt_pb sink_on ch window vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xis_p sink_off sink_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xis_n sink_off sink_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
* fired = ch ? c_b : c
xf_na fired ch c_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xf_pa fired ch_b c_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xf_nb fired ch_b c vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xf_pb fired ch c vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xif_p fired_b fired vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xif_n fired_b fired vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xifd_p fired_d fired_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xifd_n fired_d fired_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
* gate = ch ? gn_s : gp_b
xg_na gate ch gn_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xg_pa gate ch_b gn_s vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xg_nb gate ch_b gp_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xg_pb gate ch gp_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* landed = ch ? lnd : not lnu
xil_p lnu_b lnu vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xil_n lnu_b lnu vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xl_na landed ch lnd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xl_pa landed ch_b lnd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xl_nb landed ch_b lnu_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xl_pb landed ch lnu_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Run and done
* The window clears run and sets done. Once the window has closed and the comparator reads
* no excess, done clears and the kick is armed. The kick runs from the excess until it lands
* or is released, then done holds it off until the next window.
* set_b = not (done_b and fired_d and gate and window_b)
* fired_d comes after fired_b, so that a slow edge of fired cannot set run while fired_b
* still reads a release.
xsr_p1 set_b done_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsr_p2 set_b fired_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsr_p3 set_b gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsr_p4 set_b window_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsr_n1 set_b done_b sr_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsr_n2 sr_1 fired_d sr_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsr_n3 sr_2 gate sr_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsr_n4 sr_3 window_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
* run is set by set_b and cleared by the window through full-strength devices, and held
* by a loop of inverters limited to 200 nA
xru_s run set_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xru_r run window vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xrk1_p run_k run rk1_lp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xrk1_lp rk1_lp pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xrk1_n run_k run rk1_ln vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xrk1_ln rk1_ln nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xrk2_p run run_k rk2_lp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xrk2_lp rk2_lp pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xrk2_n run run_k rk2_ln vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xrk2_ln rk2_ln nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
* end_b = not (window or run and (landed or fired_b))
xen_n1 end_b window vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xen_n2 end_b run en_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xen_n3 en_1 landed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xen_n4 en_1 fired_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xen_p1 en_2 window vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xen_p2 end_b run en_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xen_p3 en_3 landed en_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xen_p4 end_b fired_b en_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
* done is set by end_b and cleared once run, the window and fired are all low, and held
* by a limited loop like run
xdo_s done end_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdo_r1 done run_k do_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdo_r2 do_1 window_b do_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdo_r3 do_2 fired_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdk1_p done_k done dk1_lp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdk1_lp dk1_lp pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xdk1_n done_k done dk1_ln vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdk1_ln dk1_ln nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xdk2_p done done_k dk2_lp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdk2_lp dk2_lp pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xdk2_n done done_k dk2_ln vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdk2_ln dk2_ln nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xdo_ip done_b done vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdo_in done_b done vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Hold each latch node on 0.1 pF
* Held by 200 nA, no latch node can move more than about 0.5 V in a 250 ns step with its
* inputs idle. With full-strength loops and no capacitance, gear stepped the run latch over
* the window's end in one 40 ns step and landed it set (hold core at ss_cold), and with
* 0.1 pF alone it still flipped in one step with both inputs idle (tt). Loops that were
* limited on every side took 1.25 us to set, and a test-mode kick's own disturbance of
* cmp undid the set before it held.
xcrun run vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrun_k run_k vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdone done vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdone_k done_k vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Drive the kick in the half's direction while running and not done
xkd_p1 dn_b run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkd_p2 dn_b done_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkd_p3 dn_b ch vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkd_n1 dn_b run kd_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkd_n2 kd_1 done_b kd_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkd_n3 kd_2 ch vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xid_dp dn dn_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xid_dn dn dn_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xku_p1 up_b run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xku_p2 up_b done_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xku_p3 up_b ch_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xku_n1 up_b run ku_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xku_n2 ku_1 done_b ku_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xku_n3 ku_2 ch_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xiu_p up up_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xiu_n up up_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Wire loads
cw_isns isns vss 5f
cw_cmp cmp vss 5f
cw_hg hg vss 5f
cw_td td vss 5f
cw_gn gn vss 5f
cw_gp gp vss 5f
cw_kl kl vss 5f
cw_klu klu vss 5f
cw_vld vld vss 5f
cw_vlu vlu vss 5f

.ends
