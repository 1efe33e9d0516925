* Crossing kick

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

* Bias the logic limiters apart
* Their crowbar current at each switching would otherwise move the analog lines while the
* memory samples. No pfet in this block is 2 um by 2 um, because in that size the kit's pfet
* carries up to ten times its diode's current once its drain is pulled a few volts away.
xmbpl pbl ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmpbl pbl pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ p limiter diode, 200 nA in each copy of this size
xmbnl nbl pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnbl nbl nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ n limiter diode, 200 nA
xcpbl pbl vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcnbl nbl vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Clamp isns on a diode and copy its current to the comparator
xmib isns pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2 $ five units, 0.8 uA, keeps the diode on through the OTA's error current
xmd isns isns vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ holds isns near 1.1 V, about 170 kOhm at 0.9 uA
xmo cmp isns vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ matched copy of the diode

* Hold the rest current on cmp
* The memory closes its loop through cmp while the window is open, so the comparator's own
* offset and the rest current of isns are both sampled.
xmm1 mm hg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ two long units, 1.1 uS against the switch's charge
xmm2 cmp hg mm vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsn cmp window hg vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ smallest switch pair
xmsp cmp window_b hg vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
xchold hg vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Compare cmp with the held level
* cmp leaves the memory's level by volts for a few nA, so the pair decides where cmp crosses
* hg, the same point for both directions. The cross-coupled loads are twice the diodes, so the
* pair latches with about 25 mV of hysteresis and d switches at once however slowly cmp moves.
xcc_t cct pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 200 nA tail
xcc_1 ccm cmp cct vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcc_2 ccp hg cct vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcc_3 ccm ccm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ diode loads
xcc_4 ccp ccp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcc_5 ccm ccp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ cross-coupled, twice the diodes
xcc_6 ccp ccm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcc_7 d ccp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ four times the diode, against 200 nA
xcc_8 d pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
* d high while cmp is under hg
xdb_p d_b d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdb_n d_b d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Set the threshold, one unit for both directions
* The unit is off while a rising half samples and on after, and on while a falling half samples
* and off after, so the same 40 nA (about 4.8 mV of OTA error, 8.5 mV with the test-mode source)
* sits either side of the rest level. The current is steered into a diode of its own while off,
* so that the drain hardly moves and never pulls on ib. The diode sits near 0.8 V, below every
* level of cmp at a window's end, so the charge that the drain brings to cmp when it is switched
* in pulls cmp away from a rising half's decision.
xmdump dump dump vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmta ta ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 40 nA, one unit at five times the length
xmtas cmp sink_on ta vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtad dump sink_off ta vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtt tt ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.96 as=0.96 pd=4.4 ps=4.4 $ test-mode addition, about 29 nA, sets both test-mode shifts within 2.2 mV
xmtts ta test_h tt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Switch the threshold unit with the delayed CH
* The unit is on while chd is high, which is after a rising half's window and during a falling
* half's. sink_on moves on 200 nA, so the unit is switched about 100 ns after the memory's switch
* has opened. Switched at the window's own edge, the unit pulled cmp down while the switch was
* still on and took hg 10 mV with it (ff_hot), which cut the rising half's threshold by 11 nA.
xs_p sink_on chd_b s_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xs_lp s_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 200 nA
xs_n sink_on chd_b s_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xs_ln s_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 200 nA
xis_p sink_off sink_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xis_n sink_off sink_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Release with 200 nA, which holds the decision while the kick runs
* SENS_P must then run about 20 mV toward the outgoing follower to undo it.
xmrp rp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ one p unit
xmrps cmp dn_b rp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmrn rn ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ one n unit
xmrns cmp up rn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Gate on the outgoing follower, open below 200 nA
xmgn gn vg vref vref sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ copy of the n follower, source on vref
xmgnl gn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmgp gp vg vref vref sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ copy of the p follower, source on vref
xmgpl gp ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Set the landing levels
* A landing device carries the kick's current only while VG is about nVt ln(100) short of the
* incoming follower's copy point (20 to 25 nA, or 50 nA in test mode with four times the kick),
* which leaves that follower at 0.2 to 0.3 nA where the kick ends.
xmcd1 ld1 ld1 vref vref sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ copy of the p follower
xmcd2 vld vld ld1 ld1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ copy of the landing device
xmcds vld ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=18 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 20 nA
xmcdt1 vld ib mcdt vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 30 nA more in test mode
xmcdt2 mcdt test_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcvld vld vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmcu1 lu1 lu1 vref vref sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ copy of the n follower
xmcu2 vlu vlu lu1 lu1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ copy of the landing device
xmcus vlu pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 25 nA
xmcut1 mcut pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 25 nA more in test mode
xmcut2 vlu test_hb mcut vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcvlu vlu vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Pull VG down, 2 uA or 8 uA in test mode
xmkdl kl vld vg vg sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ landing device, own n-well on vg
xmkds kl dn kd vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmkd kd ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=4 ad=10.8 as=10.8 pd=37.2 ps=37.2 $ nine units wide, 2 uA, because wide nfets carry more per unit
xmkdt kd test_h kdt vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmkdt1 kdt ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=54 l=4 ad=32.4 as=32.4 pd=109.2 ps=109.2 $ 27 units wide, 6 uA

* Pull VG up, 2 uA or 8 uA in test mode
xmkul klu vlu vg vg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ landing device, isolated p-well on vg
xmkus klu up_b ku vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmku ku pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 ad=28.8 as=28.8 pd=97.2 ps=97.2 $ twelve units wide, 2 uA, because wide pfets carry less per unit
xmkut ku test_hb kut vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmkut1 kut pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=144 l=4 ad=86.4 as=86.4 pd=289.2 ps=289.2 $ 36 units wide, 6 uA

* Detect the landing
* The landing device's drain collapses toward the kick's own source once VG has landed. Each
* detector moves on 200 nA into 30 fF, so that it ignores the first 0.15 to 0.4 us of a kick.
* The switch shares charge with the source's drain as it closes, which took kl under 1 V and klu
* toward vdd for a few ns and ended an up-kick at its start (ff_hot).
xmldn lnd kl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ lnd high once kl falls under about 0.8 V
xmldp lnd pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xclnd lnd vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmlup lnu klu vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ lnu low once klu rises within about 0.9 V of vdd
xmlun lnu nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xclnu lnu vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Delay ch by 130 to 270 us each way
* The slow node rises on 10 nA and falls on 45 nA into 2.2 pF, because the trigger after it
* switches near 0.9 V. Each window must outlast the hold loop's settling after a turn or a start
* on the wrong side (about 160 us at ss_cold), or the memory holds a slewing current.
xmdp td ch tdp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmdpl1 tdp1 pb tdp2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ two in series, 10 nA
xmdpl2 tdp2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmdn td ch tdn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmdnl tdn ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 45 nA
xctd td vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* Square the slow nodes
* Each first stage is an inverter limited to 200 nA on its weak side and to two to four times
* that on its strong side, so no input, however slow, draws more than the weak side's limit. The
* strong side sets its threshold near the other device's threshold voltage from its rail. The
* strong limiter must beat the weak one and the keeper with margin for mismatch: at 400 nA
* against 290 nA, one mismatch sample's td trigger never tripped (tt, core_mc sample 8).
* td through a Schmitt trigger, whose 90 nA keeper gives about 35 mV of hysteresis, chd = delayed ch
xsd_pl sd_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 200 nA
xsd_p sd_a td sd_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsd_n sd_a td sd_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsd_nl sd_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 800 nA
xsd_kpl sd_kp pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ keeper, 90 nA
xsd_kp sd_a chd_b sd_kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsd_kn sd_a chd_b sd_kn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsd_knl sd_kn nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 100 nA
xsd_op chd_b sd_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsd_on chd_b sd_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xid_p chd chd_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xid_n chd chd_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* gn and gp, each through an inverter limited to 200 nA on its weak side
* These need no hysteresis, because gate only enables the start and a second edge is harmless.
* gn swings from vref to vdd and trips near vdd - 1 V, pull-up limiter twice the pull-down
xsn_pl sn_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 360 nA
xsn_p gn_b gn sn_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsn_n gn_b gn sn_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsn_nl sn_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 200 nA
xsn_op gn_s gn_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsn_on gn_s gn_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
* gp swings from 0 V to vref and trips near 0.9 V, pull-down limiter four times the pull-up
xsp_pl sp_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 200 nA
xsp_p gp_b gp sp_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsp_n gp_b gp sp_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsp_nl sp_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 800 nA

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
* fired = ch ? d_b : d
xf_na fired ch d_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xf_pa fired ch_b d_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xf_nb fired ch_b d vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xf_pb fired ch d vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* gate = ch ? gn_s : gp_b
xg_na gate ch gn_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xg_pa gate ch_b gn_s vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xg_nb gate ch_b gp_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xg_pb gate ch gp_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* lnd_b low once the down-kick has landed
* Each landing detector can only read a landing while its own kick runs, so they need no selection.
xil_p lnd_b lnd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xil_n lnd_b lnd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Filter the release
* fired_b rises on 90 nA into 0.1 pF and falls at once, so the comparator must read a release
* for about 2.5 us before the kick ends. A test-mode kick pulls SENS_P 40 to 60 mV toward the
* outgoing follower for 1 to 2 us through the followers' gate capacitance, which ended the kick
* short of the trip point at ss_cold. The window holds fired_b low, so that done clears only once
* the comparator has read no excess for the filter's time after the window.
xif_p fired_b fired if_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xif_l if_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 90 nA
xif_n fired_b fired vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xif_w fired_b window vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcfired fired_b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* fired_d follows fired_b, and fired_e follows fired_d
xifd_p fired_d fired_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xifd_n fired_d fired_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xife_p fired_e fired_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xife_n fired_e fired_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Sequence the kick with run and done
* The kick runs while neither run nor done is set. The window sets both. Once the window has
* closed and fired_e has risen, done clears and the kick is armed. An excess with the gate open
* then clears run and starts the kick, which ends when it lands or is released by setting done,
* and nothing changes until the next window. The benches start with run low and done set, which
* holds the kick off until the first window. When the window cleared run instead, that start
* state armed itself and kicked before the first CH edge (tt and ff_hot).
* The release and the start both read fired_d, which is at the rail well before run falls, so
* the kick's start never reads a release however slowly fired_b moves. The clear of done
* reads fired_e, which rises only after fired_d has fallen, so set_b never reads a half-fallen
* fired_d as the kick is armed. Read from fired_b, a release half charged on the filter let the
* kick start while it still read as a release (ff_hot).
* set_b = not (done_k and fired_d and gate and window_b)
xsr_p1 set_b done_k vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsr_p2 set_b fired_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsr_p3 set_b gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsr_p4 set_b window_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsr_n1 set_b done_k sr_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsr_n2 sr_1 fired_d sr_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsr_n3 sr_2 gate sr_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xsr_n4 sr_3 window_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
* run_k is cleared by the window and set by set_b through full-strength devices, and held by a
* keeper limited to 200 nA. run follows it at full strength.
xru_s run_k set_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xru_r run_k window vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xrk_p run run_k vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xrk_n run run_k vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xrf_p run_k run rf_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xrf_lp rf_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xrf_n run_k run rf_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xrf_ln rf_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
* done is set while the window is open, or while run is low and a landing or a release is read
* (lnd_b or lnu low, or fired_d low), cleared once run is set, the window has closed and fired_e
* is high, and held like run_k
xds_w done window_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xds_r ds_1 run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xds_d done lnd_b ds_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xds_u done lnu ds_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xds_f done fired_d ds_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdo_r1 done run do_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdo_r2 do_1 window_b do_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdo_r3 do_2 fired_e vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdk_p done_k done vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdk_n done_k done vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdf_p done done_k df_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdf_lp df_p pbl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdf_n done done_k df_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xdf_ln df_n nbl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Hold run_k and done on 0.1 pF
* The keeper moves them by at most 2 V/us, and their inverters follow at full strength, so a
* set or a clear completes within the landing's own pulse and an idle latch cannot flip in one
* solver step. With both sides of each loop limited, a landing pulse of tens of ns left done
* half set, and the kick restarted 0.8 us later (ff_hot).
xcrun run_k vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdone done vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Drive the kick in the half's direction while neither run nor done is set
xkd_p1 dn_b run_k vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkd_p2 dn_b done_k vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkd_p3 dn_b ch vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkd_n1 dn_b run_k kd_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkd_n2 kd_1 done_k kd_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkd_n3 kd_2 ch vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xid_dp dn dn_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xid_dn dn dn_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
* up rises ahead of up_b, so that the up-kick starts after its drive node, as the down-kick does
xku_p1 ku_1 run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xku_p2 ku_2 done ku_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xku_p3 up ch ku_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xku_n1 up run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xku_n2 up done vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xku_n3 up ch vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xiu_p up_b up vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
xiu_n up_b up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

.ends
